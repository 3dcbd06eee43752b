telsil run-mode loop logic in d_cosim with Icarus

* The deck runs from the repository root on a .vvp built by
*   make cosim-vvp VVP=build/rtl/telsil_loop_demo.vvp PARAMS="-Ptelsil_loop_cosim.MODE=3 -Ptelsil_loop_cosim.KI_SHIFT=5"
* which is what make cosim-demo does before it runs the deck.

.model loop_logic d_cosim simulation="ivlng" sim_args=["build/rtl/telsil_loop_demo.vvp"] delay=10p
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p

* REFERENCE AND RESET
* The reference rises at 5 ns and every 20 ns after, and reset is held
* for ten cycles so the presets load.
vref ref 0 pulse 0 1.8 5n 50p 50p 9.95n 20n
vrst rst_n 0 pwl 0 0 202n 0 202.05n 1.8

* DETECTORS
* The PFD reads seven ones with ref leading until 1.5 us and with div
* leading after, and the DLL arbiter alternates every cycle.
vlead lead 0 pwl 0 1.8 1.502u 1.8 1.50205u 0
vearly early 0 pulse 0 1.8 8n 50p 50p 19.95n 40n
vguard guard 0 1.8
vone one 0 1.8
vzero zero 0 0

abridge [ref rst_n guard early lead zero one one one one one one one]
+ [d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] to_logic

* LOGIC
* Nodes are listed MSB first, din[12] to din[0] and dout[41] to dout[0].
aloop [d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+  mask9 mask8 mask7 mask6 mask5 mask4 mask3 mask2 mask1 mask0
+  dll_fine7 dll_fine6 dll_fine5 dll_fine4 dll_fine3 dll_fine2 dll_fine1 dll_fine0
+  coarse3 coarse2 coarse1 coarse0
+  band4 band3 band2 band1 band0
+  fine6 fine5 fine4 fine3 fine2 fine1 fine0] loop_logic

adac [fine6 fine5 fine4 fine3 fine2 fine1 fine0 dll_fine7 dll_fine6 dll_fine5 dll_fine4
+ dll_fine3 dll_fine2 dll_fine1 dll_fine0 mask9 mask8 mask7 mask6 mask5 mask4 mask3 mask2 mask1 mask0]
+ [a_fine6 a_fine5 a_fine4 a_fine3 a_fine2 a_fine1 a_fine0 a_dll7 a_dll6 a_dll5 a_dll4
+ a_dll3 a_dll2 a_dll1 a_dll0 a_mask9 a_mask8 a_mask7 a_mask6 a_mask5 a_mask4 a_mask3 a_mask2 a_mask1 a_mask0] to_analog

.control
tran 10p 3u 0 20p
let fine_code = (64 * v(a_fine6) + 32 * v(a_fine5) + 16 * v(a_fine4) + 8 * v(a_fine3)
+ + 4 * v(a_fine2) + 2 * v(a_fine1) + v(a_fine0)) / 1.8
let dll_code = (128 * v(a_dll7) + 64 * v(a_dll6) + 32 * v(a_dll5) + 16 * v(a_dll4)
+ + 8 * v(a_dll3) + 4 * v(a_dll2) + 2 * v(a_dll1) + v(a_dll0)) / 1.8
let mask_ones = (v(a_mask9) + v(a_mask8) + v(a_mask7) + v(a_mask6) + v(a_mask5)
+ + v(a_mask4) + v(a_mask3) + v(a_mask2) + v(a_mask1) + v(a_mask0)) / 1.8
* Codes are read 12 ns after a rising edge, away from every change.
meas tran fine_0u2 find fine_code at=197n
meas tran fine_0u5 find fine_code at=497n
meas tran fine_1u0 find fine_code at=997n
meas tran fine_1u5 find fine_code at=1497n
meas tran fine_2u0 find fine_code at=1997n
meas tran fine_3u0 find fine_code at=2997n
meas tran dll_fine_0u5 find dll_code at=497n
meas tran dll_fine_3u0 find dll_code at=2997n
meas tran mask_ones_mean avg mask_ones from=300n to=3u
.endc
.end
