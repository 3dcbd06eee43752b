* STARVED INVERTER
.subckt delay_line_starved vdd vss pgate ngate in out
* The starve devices get their matching from overdrive more than from area. Each holds a channel
* charge that the output shares when the switch closes, and at four times the first cut's area
* that charge set the delay instead of the starve current.
* twice the first cut's area, at 1.5 times the nfet current so the rising half takes less of the delay
XM1 source_p pgate vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=1 AD=13.92 AS=13.92 PD=96.58 PS=96.58
* W/L of 1.3 for an overdrive near 0.6 V, gm/Id about 3
XM4 source_n ngate vss vss sky130_fd_pr__nfet_01v8 W=6 L=4.5 AD=1.74 AS=1.74 PD=12.58 PS=12.58
* switches sized by area, their threshold mismatch lands directly on a 1 ns ramp
XM2 out in source_p vdd sky130_fd_pr__pfet_01v8 W=4 L=0.3 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XM3 out in source_n vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* linear share of the load, large enough that the shared starve charge moves the output little
XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
* wire
Cw1 out vss 2f
.ends delay_line_starved

* INVERTER
.subckt delay_line_inverter vdd vss in out
* minimum length for sharp edges
XM1 out in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM2 out in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
.ends delay_line_inverter

* OUTPUT BUFFER
.subckt delay_line_buffer vdd vss in out sense
* first inverter sees the starved ramp, so it matches the switch area
XM1 inverted in vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.3 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XM2 inverted in vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* wire
Cw1 inverted vss 1f
Xdrive vdd vss inverted out delay_line_inverter
Xsense vdd vss inverted sense delay_line_inverter
.ends delay_line_buffer

* STAGE
.subckt delay_line_stage vdd vss pgate ngate in mid out
Xfirst vdd vss pgate ngate in mid delay_line_starved
Xsecond vdd vss pgate ngate mid out delay_line_starved
.ends delay_line_stage

* FLIP-FLOP
.subckt delay_line_flop vdd vss clk d q
Xclock_n vdd vss clk clock_n delay_line_inverter
Xclock_p vdd vss clock_n clock_p delay_line_inverter
* master, open while clk is low
XM1 master_in clock_p d vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM2 master_in clock_n d vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
Xmaster vdd vss master_in master delay_line_inverter
* weak keeper, overdriven by the input gates
XM3 master_back master vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XM4 master_back master vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XM5 master_in clock_n master_back vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XM6 master_in clock_p master_back vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42
* slave, open while clk is high
XM7 slave_in clock_n master vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM8 slave_in clock_p master vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
Xslave vdd vss slave_in slave delay_line_inverter
* weak keeper
XM9 slave_back slave vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XM10 slave_back slave vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XM11 slave_in clock_p slave_back vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XM12 slave_in clock_n slave_back vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42
Xout vdd vss slave_in q delay_line_inverter
.ends delay_line_flop

* ARBITER
.subckt delay_line_arbiter vdd vss a b q
Xa_first vdd vss a a_n delay_line_inverter
Xa_second vdd vss a_n a_in delay_line_inverter
Xb_first vdd vss b b_n delay_line_inverter
Xb_second vdd vss b_n b_in delay_line_inverter
* NAND latch, both outputs high while a and b are low
XM1 hold_a a_in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM2 hold_a hold_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM3 hold_a a_in stack_a vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM4 stack_a hold_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM5 hold_b b_in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM6 hold_b hold_a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM7 hold_b b_in stack_b vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM8 stack_b hold_a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* output stage, with a matching dummy on the other side
Xq vdd vss hold_a q delay_line_inverter
Xdummy vdd vss hold_b spare delay_line_inverter
.ends delay_line_arbiter

* CURRENT STEERING
.subckt delay_line_steer vdd vss bit bit_n tail sum dump
* small switches, the largest tail carries about 38 uA
XM1 sum bit_n tail vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1
XM2 dump bit tail vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1
* Shorted dummy at a third of the switch width, on the opposite phase. It cancels the channel
* charge the sum switch takes from sum or returns to it, which kicked the delay for cycles.
XM3 sum bit sum vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
.ends delay_line_steer

.subckt delay_line vdd vss nbias ref coarse3 coarse2 coarse1 coarse0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 early guard

* CODE INVERTERS
* a set bit removes its current, so a higher code gives a longer delay
Xcoarse_n3 vdd vss coarse3 coarse_n3 delay_line_inverter
Xcoarse_n2 vdd vss coarse2 coarse_n2 delay_line_inverter
Xcoarse_n1 vdd vss coarse1 coarse_n1 delay_line_inverter
Xcoarse_n0 vdd vss coarse0 coarse_n0 delay_line_inverter
Xfine_n7 vdd vss fine7 fine_n7 delay_line_inverter
Xfine_n6 vdd vss fine6 fine_n6 delay_line_inverter
Xfine_n5 vdd vss fine5 fine_n5 delay_line_inverter
Xfine_n4 vdd vss fine4 fine_n4 delay_line_inverter
Xfine_n3 vdd vss fine3 fine_n3 delay_line_inverter
Xfine_n2 vdd vss fine2 fine_n2 delay_line_inverter
Xfine_n1 vdd vss fine1 fine_n1 delay_line_inverter
Xfine_n0 vdd vss fine0 fine_n0 delay_line_inverter

* BASE AND COARSE DAC
* base sets the longest delay, small enough for 24 ns at ff 125 C 1.71 V
XM1 sum nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=2 AD=0.348 AS=0.348 PD=2.98 PS=2.98
* parallel copies of one W=2 L=11 unit, since the models bin by device width
XM2 coarse_tail0 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=11 AD=0.58 AS=0.58 PD=4.58 PS=4.58 mult=2 m=2
XM3 coarse_tail1 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=11 AD=0.58 AS=0.58 PD=4.58 PS=4.58 mult=4 m=4
XM4 coarse_tail2 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=11 AD=0.58 AS=0.58 PD=4.58 PS=4.58 mult=8 m=8
XM5 coarse_tail3 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=11 AD=0.58 AS=0.58 PD=4.58 PS=4.58 mult=16 m=16
Xsteer_coarse0 vdd vss coarse0 coarse_n0 coarse_tail0 sum dump delay_line_steer
Xsteer_coarse1 vdd vss coarse1 coarse_n1 coarse_tail1 sum dump delay_line_steer
Xsteer_coarse2 vdd vss coarse2 coarse_n2 coarse_tail2 sum dump delay_line_steer
Xsteer_coarse3 vdd vss coarse3 coarse_n3 coarse_tail3 sum dump delay_line_steer

* FINE REFERENCE
* half of nbias into the fine mirror
XM10 fine_mirror nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* matched pair at L=2 for a 1:1 copy
XM11 fine_mirror fine_mirror vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XM12 fine_gate fine_mirror vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* 21 units set the fine range to 1.5 coarse steps
XM13 fine_gate fine_gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 mult=21 m=21

* FINE DAC
* upper half by copies of the W=2 L=8 unit, lower half by stacks of W=2 L=16
* each tail is steered between sum and dump and never switched off, because the long stacks take microseconds to recharge
XM14 fine_tail7 fine_gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 mult=8 m=8
XM15 fine_tail6 fine_gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 mult=4 m=4
XM16 fine_tail5 fine_gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 mult=2 m=2
XM17 fine_tail4 fine_gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM18 fine_tail3 fine_gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM19 fine_tail2 fine_gate fine_stack0 vss sky130_fd_pr__nfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM20 fine_stack0 fine_gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM21 fine_tail1 fine_gate fine_stack1 vss sky130_fd_pr__nfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM22 fine_stack1 fine_gate fine_stack2 vss sky130_fd_pr__nfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM23 fine_stack2 fine_gate fine_stack3 vss sky130_fd_pr__nfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM24 fine_stack3 fine_gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM25 fine_tail0 fine_gate fine_stack4 vss sky130_fd_pr__nfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM26 fine_stack4 fine_gate fine_stack5 vss sky130_fd_pr__nfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM27 fine_stack5 fine_gate fine_stack6 vss sky130_fd_pr__nfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM28 fine_stack6 fine_gate fine_stack7 vss sky130_fd_pr__nfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM29 fine_stack7 fine_gate fine_stack8 vss sky130_fd_pr__nfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM30 fine_stack8 fine_gate fine_stack9 vss sky130_fd_pr__nfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM31 fine_stack9 fine_gate fine_stack10 vss sky130_fd_pr__nfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM32 fine_stack10 fine_gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xsteer_fine7 vdd vss fine7 fine_n7 fine_tail7 sum dump delay_line_steer
Xsteer_fine6 vdd vss fine6 fine_n6 fine_tail6 sum dump delay_line_steer
Xsteer_fine5 vdd vss fine5 fine_n5 fine_tail5 sum dump delay_line_steer
Xsteer_fine4 vdd vss fine4 fine_n4 fine_tail4 sum dump delay_line_steer
Xsteer_fine3 vdd vss fine3 fine_n3 fine_tail3 sum dump delay_line_steer
Xsteer_fine2 vdd vss fine2 fine_n2 fine_tail2 sum dump delay_line_steer
Xsteer_fine1 vdd vss fine1 fine_n1 fine_tail1 sum dump delay_line_steer
Xsteer_fine0 vdd vss fine0 fine_n0 fine_tail0 sum dump delay_line_steer

* DUMP
* same diode as sum, so a steered tail keeps about the same drain voltage
XM54 dump dump vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=0.5 AD=9.28 AS=9.28 PD=64.58 PS=64.58
* a copy of the base keeps dump near sum at every code
XM55 dump nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=2 AD=0.348 AS=0.348 PD=2.98 PS=2.98

* STARVE GATES
* The gate lines carry about 6 pF (ngate) and 10 pF (pgate) of starve gates. Each diode runs at
* 2.6 to 5 times the current of its starve devices, so a code step settles with a time constant
* under 15 ns at ss. The mirrors from sum are short, since their mismatch scales every stage alike.
* wide and short, so sum stays high enough for the DAC tails at ss -40 C, and its pole stays fast
XM41 sum sum vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=0.5 AD=9.28 AS=9.28 PD=64.58 PS=64.58
* 12.8 times sum, the ngate diode current
XM42 ngate sum vdd vdd sky130_fd_pr__pfet_01v8 W=410 L=0.5 AD=118.9 AS=118.9 PD=820.58 PS=820.58
* five starve units, so the starve nfet carries a fifth of the diode current
XM43 ngate ngate vss vss sky130_fd_pr__nfet_01v8 W=30.3 L=4.5 AD=8.787 AS=8.787 PD=61.18 PS=61.18
* half the sum current into a light copy that drives the pgate sink
XM46 copy sum vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* wide for a low overdrive, so XM44 stays saturated with pgate near 0.25 V at ss -40 C
XM47 copy copy vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 AD=1.74 AS=1.74 PD=12.58 PS=12.58
* Pgate hangs off the copy rather than ngate, so its pole runs beside the ngate pole instead of
* behind it. 20 copy units give ten times the sum current.
XM44 pgate copy vss vss sky130_fd_pr__nfet_01v8 W=120 L=1 AD=34.8 AS=34.8 PD=240.58 PS=240.58
* 2.6 starve units, so the pfet starve current is 1.5 times the nfet one
XM45 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 W=126 L=1 AD=36.54 AS=36.54 PD=252.58 PS=252.58
* wire
Cw1 sum vss 5f
* wire
Cw2 ngate vss 20f
* wire
Cw3 pgate vss 20f
* wire
Cw4 copy vss 2f

* INPUT STAGE
Xref_first vdd vss ref ref_n delay_line_inverter
Xref_second vdd vss ref_n ref_in delay_line_inverter
* a starved stage ahead of tap 0 gives tap 0 the same ramp as every other tap
Xstage0 vdd vss pgate ngate ref_in line_mid0 line0 delay_line_stage

* LINE
Xstage1 vdd vss pgate ngate line0 line_mid1 line1 delay_line_stage
Xstage2 vdd vss pgate ngate line1 line_mid2 line2 delay_line_stage
Xstage3 vdd vss pgate ngate line2 line_mid3 line3 delay_line_stage
Xstage4 vdd vss pgate ngate line3 line_mid4 line4 delay_line_stage
Xstage5 vdd vss pgate ngate line4 line_mid5 line5 delay_line_stage
Xstage6 vdd vss pgate ngate line5 line_mid6 line6 delay_line_stage
Xstage7 vdd vss pgate ngate line6 line_mid7 line7 delay_line_stage
Xstage8 vdd vss pgate ngate line7 line_mid8 line8 delay_line_stage
Xstage9 vdd vss pgate ngate line8 line_mid9 line9 delay_line_stage
Xstage10 vdd vss pgate ngate line9 line_mid10 line10 delay_line_stage
* dummy half stage loads tap 10 like the others and gives mid 11
Xdummy vdd vss pgate ngate line10 line_mid11 delay_line_starved
* stands in for the second inverter so mid 11 sees the load of every other mid
Xdummy_load vdd vss pgate ngate line_mid11 line_end delay_line_starved

* TAP BUFFERS
Xtap_buffer0 vdd vss line0 tap0 sense0 delay_line_buffer
Xtap_buffer1 vdd vss line1 tap1 sense1 delay_line_buffer
Xtap_buffer2 vdd vss line2 tap2 sense2 delay_line_buffer
Xtap_buffer3 vdd vss line3 tap3 sense3 delay_line_buffer
Xtap_buffer4 vdd vss line4 tap4 sense4 delay_line_buffer
Xtap_buffer5 vdd vss line5 tap5 sense5 delay_line_buffer
Xtap_buffer6 vdd vss line6 tap6 sense6 delay_line_buffer
Xtap_buffer7 vdd vss line7 tap7 sense7 delay_line_buffer
Xtap_buffer8 vdd vss line8 tap8 sense8 delay_line_buffer
Xtap_buffer9 vdd vss line9 tap9 sense9 delay_line_buffer
Xtap_buffer10 vdd vss line10 tap10 sense10 delay_line_buffer

* MID BUFFERS
Xmid_buffer1 vdd vss line_mid1 mid1 sense_mid1 delay_line_buffer
Xmid_buffer2 vdd vss line_mid2 mid2 sense_mid2 delay_line_buffer
Xmid_buffer3 vdd vss line_mid3 mid3 sense_mid3 delay_line_buffer
Xmid_buffer4 vdd vss line_mid4 mid4 sense_mid4 delay_line_buffer
Xmid_buffer5 vdd vss line_mid5 mid5 sense_mid5 delay_line_buffer
Xmid_buffer6 vdd vss line_mid6 mid6 sense_mid6 delay_line_buffer
Xmid_buffer7 vdd vss line_mid7 mid7 sense_mid7 delay_line_buffer
Xmid_buffer8 vdd vss line_mid8 mid8 sense_mid8 delay_line_buffer
Xmid_buffer9 vdd vss line_mid9 mid9 sense_mid9 delay_line_buffer
Xmid_buffer10 vdd vss line_mid10 mid10 sense_mid10 delay_line_buffer
Xmid_buffer11 vdd vss line_mid11 mid11 sense_mid11 delay_line_buffer

* PHASE DETECTOR
Xarbiter vdd vss sense10 sense0 decision delay_line_arbiter
* tap 1 comes 2 ns after the arbiter has settled and long before the winner falls
Xearly vdd vss sense1 decision early delay_line_flop
* tap 7 reaches the guard through two inverters, so sense 7 carries an inverter like the rest
Xguard_first vdd vss sense7 guard_data_n delay_line_inverter
Xguard_second vdd vss guard_data_n guard_data delay_line_inverter
Xguard vdd vss sense0 guard_data guard delay_line_flop
* copies the guard clock load onto sense 10 so both arbiter inputs see the same load
Xclock_load vdd vss sense10 spare10 delay_line_inverter

* SENSE LOADS
* every sense output drives two inverters, as sense 0 and sense 10 do
Xsense_load1 vdd vss sense1 spare1 delay_line_inverter
Xsense_load2 vdd vss sense2 spare2 delay_line_inverter
Xsense_load2b vdd vss sense2 spare2b delay_line_inverter
Xsense_load3 vdd vss sense3 spare3 delay_line_inverter
Xsense_load3b vdd vss sense3 spare3b delay_line_inverter
Xsense_load4 vdd vss sense4 spare4 delay_line_inverter
Xsense_load4b vdd vss sense4 spare4b delay_line_inverter
Xsense_load5 vdd vss sense5 spare5 delay_line_inverter
Xsense_load5b vdd vss sense5 spare5b delay_line_inverter
Xsense_load6 vdd vss sense6 spare6 delay_line_inverter
Xsense_load6b vdd vss sense6 spare6b delay_line_inverter
Xsense_load7 vdd vss sense7 spare7 delay_line_inverter
Xsense_load8 vdd vss sense8 spare8 delay_line_inverter
Xsense_load8b vdd vss sense8 spare8b delay_line_inverter
Xsense_load9 vdd vss sense9 spare9 delay_line_inverter
Xsense_load9b vdd vss sense9 spare9b delay_line_inverter

* OUTPUT LOADS
* phase_select takes taps 1 to 10 and mids 2 to 11, so tap 0 and mid 1 get the same loads here
* window gate input on tap 0
XM60 vdd tap0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM61 vss tap0 vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1
* window gate input on mid 1
XM62 vdd mid1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM63 vss mid1 vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1
* the selector's inverter on every other mid
XM64 mid_load1 mid1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM65 mid_load1 mid1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
.ends delay_line
