* PHASE_SELECT FLIP-FLOP
* Static transmission-gate master-slave, capturing on the rising clock.
.subckt phase_select_flop vdd vss d clk clk_n q
* master, transparent while clk is low
* minimum devices throughout, the mask changes once a reference cycle
XM1 d clk master vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM2 d clk_n master vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM3 master_n master vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM4 master_n master vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* master keeper
XM5 master_hold master_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM6 master_hold master_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM7 master_hold clk_n master vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM8 master_hold clk master vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* slave, transparent while clk is high
XM9 master_n clk_n slave vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM10 master_n clk slave vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM11 q slave vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM12 q slave vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* slave keeper
XM13 slave_hold q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM14 slave_hold q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM15 slave_hold clk slave vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM16 slave_hold clk_n slave vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
.ends phase_select_flop

* PHASE_SELECT WINDOW GATE
* NAND of tap, mid and the retimed mask bit. tap arrives last, so it sits at the top of the stack.
.subckt phase_select_window vdd vss tap mid enable window_n
* pull-ups at 0.84 um
XM1 window_n tap vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM2 window_n mid vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM3 window_n enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* stack at 1.26 um
XM4 window_n tap stack1 vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1
XM5 stack1 mid stack2 vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1
XM6 stack2 enable vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1
* wire
Cw1 window_n vss 1f
.ends phase_select_window

* PHASE_SELECT
.subckt phase_select vdd vss tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mask9 mask8 mask7 mask6 mask5 mask4 mask3 mask2 mask1 mask0 sel
* CLOCK
* The mask flops capture on the falling mid6, at the end of window 5. The clock passes three
* inverters and the flop before a bit can change, so window 5 has closed by then and a newly set
* bit can't reopen it.
* first inverter matches the dummy on every other mid
XM1 clock_a mid6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM2 clock_a mid6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* taper toward the drivers
XM3 clock_b clock_a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM4 clock_b clock_a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
* clock drivers for ten flops
XM5 clock clock_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM6 clock clock_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM7 clock_n clock vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM8 clock_n clock vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* MID LOAD DUMMIES
* same inverter as the clock input, so every mid carries the same load
XM9 dummy2 mid2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM10 dummy2 mid2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM11 dummy3 mid3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM12 dummy3 mid3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM13 dummy4 mid4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM14 dummy4 mid4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM15 dummy5 mid5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM16 dummy5 mid5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM17 dummy7 mid7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM18 dummy7 mid7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM19 dummy8 mid8 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM20 dummy8 mid8 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM21 dummy9 mid9 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM22 dummy9 mid9 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM23 dummy10 mid10 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM24 dummy10 mid10 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM25 dummy11 mid11 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM26 dummy11 mid11 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* MASK RETIMING
XF1 vdd vss mask0 clock clock_n enable1 phase_select_flop
XF2 vdd vss mask1 clock clock_n enable2 phase_select_flop
XF3 vdd vss mask2 clock clock_n enable3 phase_select_flop
XF4 vdd vss mask3 clock clock_n enable4 phase_select_flop
XF5 vdd vss mask4 clock clock_n enable5 phase_select_flop
XF6 vdd vss mask5 clock clock_n enable6 phase_select_flop
XF7 vdd vss mask6 clock clock_n enable7 phase_select_flop
XF8 vdd vss mask7 clock clock_n enable8 phase_select_flop
XF9 vdd vss mask8 clock clock_n enable9 phase_select_flop
XF10 vdd vss mask9 clock clock_n enable10 phase_select_flop

* WINDOWS
XW1 vdd vss tap1 mid2 enable1 window1_n phase_select_window
XW2 vdd vss tap2 mid3 enable2 window2_n phase_select_window
XW3 vdd vss tap3 mid4 enable3 window3_n phase_select_window
XW4 vdd vss tap4 mid5 enable4 window4_n phase_select_window
XW5 vdd vss tap5 mid6 enable5 window5_n phase_select_window
XW6 vdd vss tap6 mid7 enable6 window6_n phase_select_window
XW7 vdd vss tap7 mid8 enable7 window7_n phase_select_window
XW8 vdd vss tap8 mid9 enable8 window8_n phase_select_window
XW9 vdd vss tap9 mid10 enable9 window9_n phase_select_window
XW10 vdd vss tap10 mid11 enable10 window10_n phase_select_window

* OR TREE
* Every window passes one NAND2, one NOR2 and one NAND3. Each stack is split into copies with the
* inputs in every order, so no window depends on its place in a stack; with plain stacks the
* windows spread by 58 ps (pulse bench, tt). The sixth NOR2 input is tied low, where every other
* idle input rests anyway.
* pairs, 1 um pull-ups, stack split in two halves
XM27 pair1 window1_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM28 pair1 window2_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM29 pair1 window1_n pair1_stack_a vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM30 pair1_stack_a window2_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM31 pair1 window2_n pair1_stack_b vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM32 pair1_stack_b window1_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM33 pair2 window3_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM34 pair2 window4_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM35 pair2 window3_n pair2_stack_a vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM36 pair2_stack_a window4_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM37 pair2 window4_n pair2_stack_b vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM38 pair2_stack_b window3_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM39 pair3 window5_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM40 pair3 window6_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM41 pair3 window5_n pair3_stack_a vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM42 pair3_stack_a window6_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM43 pair3 window6_n pair3_stack_b vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM44 pair3_stack_b window5_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM45 pair4 window7_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM46 pair4 window8_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM47 pair4 window7_n pair4_stack_a vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM48 pair4_stack_a window8_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM49 pair4 window8_n pair4_stack_b vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM50 pair4_stack_b window7_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM51 pair5 window9_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM52 pair5 window10_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM53 pair5 window9_n pair5_stack_a vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM54 pair5_stack_a window10_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM55 pair5 window10_n pair5_stack_b vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM56 pair5_stack_b window9_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
* quads, stacked pull-ups split in two 1 um halves
XM57 quad1_n pair1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM58 quad1_n pair2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM59 quad1_stack_a pair1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM60 quad1_n pair2 quad1_stack_a vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM61 quad1_stack_b pair2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM62 quad1_n pair1 quad1_stack_b vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM63 quad2_n pair3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM64 quad2_n pair4 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM65 quad2_stack_a pair3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM66 quad2_n pair4 quad2_stack_a vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM67 quad2_stack_b pair4 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM68 quad2_n pair3 quad2_stack_b vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM69 quad3_n pair5 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM70 quad3_n vss vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM71 quad3_stack_a pair5 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM72 quad3_n vss quad3_stack_a vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM73 quad3_stack_b vss vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM74 quad3_n pair5 quad3_stack_b vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* output NAND3, stack split in three rotations of 0.5 um
XM75 sel quad1_n vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XM76 sel quad2_n vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XM77 sel quad3_n vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XM78 sel quad1_n sel_stack0a vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM79 sel_stack0a quad2_n sel_stack0b vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM80 sel_stack0b quad3_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM81 sel quad2_n sel_stack1a vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM82 sel_stack1a quad3_n sel_stack1b vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM83 sel_stack1b quad1_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM84 sel quad3_n sel_stack2a vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM85 sel_stack2a quad1_n sel_stack2b vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM86 sel_stack2b quad2_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58

* wire
Cw1 pair1 vss 1f
Cw2 pair2 vss 1f
Cw3 pair3 vss 1f
Cw4 pair4 vss 1f
Cw5 pair5 vss 1f
Cw6 quad1_n vss 1f
Cw7 quad2_n vss 1f
Cw8 quad3_n vss 1f
* wire, sel runs to pulse_gen
Cw9 sel vss 3f
.ends phase_select
