# Run-mode loop logic

The run-mode logic is five modules in rtl/, all clocked by the 50 MHz reference. telsil_loop holds the reset synchronizer (asserted asynchronously, released on the second rising edge) and ties together the TDC value, the PI filter, the DLL tracking and the code generator. The whole controller, with the sequencer, the acquisition steps, the calibration and the monitors, reuses these modules and is described in the note "Controller".

## Sign conventions

| Signal | Convention |
|---|---|
| TDC value | signed, in half TDC LSB, +(2n+1) when lead = 1 (ref leads, DCO slow), -(2n+1) when lead = 0, n = number of ones in therm |
| saturated | all eight therm bits set |
| PI filter | a positive value raises the fine code when FINE_SPEEDS_UP_WITH_CODE = 1 and lowers it when 0 |
| DLL decision | grow delay when early = 1 or guard = 0, else shrink |
| DLL code | growing delay raises fine when FINE_GROWS_DELAY = 1 and lowers it when 0; coarse is taken to have the same sense |

In the shipped netlists a larger DCO fine code is slower and a larger delay line code, coarse or fine, is more delay. The shipped values are FINE_SPEEDS_UP_WITH_CODE = 0 and FINE_GROWS_DELAY = 1, which are the defaults.

therm, lead, early and guard are read on the falling reference edge into their own registers. The TDC value is registered on the next rising edge and the fine code one edge later, so a phase error reaches the DCO two reference cycles after it is sampled.

## PI filter

The integrator carries 7 integer and 16 fractional bits and is clamped to 0 up to 128. The output is the integrator plus the proportional term, and a first-order error-feedback sigma-delta turns its fraction into a carry on the 7-bit code every cycle. Codes below 0 or from 127 up are held at the rail. Each gain is 2^-shift fine LSB per half TDC LSB, so a shift of s is a gain of 2^(1-s) fine LSB per TDC LSB. The preset has 8 fractional bits and the load strobe also clears the sigma-delta residue.

| Setting | Shift | Gain, fine LSB per TDC LSB |
|---|---|---|
| kp_shift | 3 | 0.25 |
| ki_shift | 8 | 0.0078 per cycle |

With Kdco = 1 MHz per LSB and a 35 ps LSB the loop gain per cycle is 0.571 Kp = 0.143, which is 1.14 MHz by g fref / 2pi. Damping near 1 needs Ki close to Kp g / 4, that is 32 times smaller than Kp rather than a few times, and ki_shift 8 gives a damping of 1.07 by the continuous approximation. A linear z-domain model of the loop with the two cycles of latency (a scratch script, not kept in the project) gives a closed-loop -3 dB bandwidth of 2.3 MHz with 1.5 dB of peaking for these shifts, and 1.0 MHz with 2.3 dB for kp_shift 4 and ki_shift 9. The phase-step bandwidth of the model bench should decide between the two.

In telsil_loop_tb a DCO started 5 MHz slow settles to a mean code of exactly 5 LSB off 64 in both senses, with the phase error within 20 ps over the last 200 cycles.

## DLL tracking

Decisions are summed over windows of 32 cycles. The code moves by one fine step at the end of a window whose sum reaches 16 in either direction, that is at least 24 decisions out of 32 the same way. When the step would leave fine within 16 codes of a rail (below 16 or above 239), coarse steps by one in the same delay direction and fine moves back by coarse_step_fine instead. At a coarse rail fine runs on to its own rail. The cosim wrapper presets coarse_step_fine to 170, the step that makes 256 fine codes span one and a half coarse steps.

## Chaotic code

Each of the ten phases has its own 16-bit state, iterated once a reference cycle by the Bernoulli shift x to 17x mod 1 (one adder, x plus x shifted by four). A phase is enabled when the top byte of its state is below density. The map's invariant density is uniform, so the mean share is density/256, and a slope of 17 keeps the correlation between successive decisions of one phase near 1/17. In fixed point the low bits of such a map cycle with short periods, so a 16-bit maximal LFSR is XORed into the two low bits of every state each cycle and the map carries that noise up to the decision bits. The load strobe seeds the states from seed and fixed per-phase constants.

| Density | Share over 1000 cycles, seed 1 |
|---|---|
| 26 | 0.0972 (0.1016) |
| 51 | 0.1941 (0.1992) |
| 77 | 0.2926 (0.3008) |
| 128 | 0.4896 (0.5000) |
| 230 | 0.8985 (0.8984) |

These come from telsil_code_gen_tb. A Python copy of the generator (a scratch script, not kept in the project) gives 0.1020, 0.1997 and 0.5007 over 200,000 cycles for densities 26, 51 and 128, with a lag-one correlation of 0.02 to 0.06. The mask is a register on the rising edge, and it is cleared while the presets load.

## Cosimulation

benches/cosim/telsil_loop_cosim.sv is the d_cosim top. It leaves the loop's reset at the first reference edge seen with rst_n low and drives the load strobe (rst_n low, through two flip-flops) on every edge until rst_n rises, so rst_n must stay low for at least six reference cycles.

| Port | Bits |
|---|---|
| din[12:0] | ref, rst_n, guard, early, lead, therm[7:0] |
| dout_high[9:0] | dout[41:32], trim[7:0] and mask[9:8] |
| dout_low[31:0] | dout[31:0], mask[7:0], dll_fine, dll_coarse, dco_band, dco_fine |

In din and dout order dco_fine is dout[6:0], dco_band dout[11:7], dll_coarse dout[15:12], dll_fine dout[23:16], mask dout[33:24] and trim dout[41:34]. A d_cosim instance lists the nodes of each port MSB first, so the first input node is din[12] and the first output node is dout[41].

Every output changes only at the instance's delay after a rising ref edge (10 ps in the demo). d_cosim drops an input that changes within a third of that delay after an output (doc/notes/model-lost-input.md), so detector inputs must keep clear of that instant. One process runs one Icarus simulation (doc/notes/model-two-cosim.md).

In benches/cosim/demo.sp the fine code reads 64 at 0.2 us, 57 at 0.5 us, 45 at 1.0 us and 33 at 1.5 us while ref leads, then 46 at 2.0 us and 69 at 3.0 us once div leads (kp_shift 3, ki_shift 5, the shipped senses). The DLL code stays at 128 under alternating decisions, and the chaotic mask enables 2.08 phases a cycle on average at density 51.
