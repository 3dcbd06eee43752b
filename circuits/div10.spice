* Static Johnson divide-by-10 for telsil

* Positive-edge master-slave flip-flop with an asynchronous clear
* The clear stores a zero in the master as well as the slave. A release
* while clk is high then waits for the next rising edge, as does one while clk is low.
.subckt div10_flop vdd vss d clkp clkn rst rstb q qb

* MASTER
* minimum transmission gate, open while clk is low
XM1 d clkn master vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* minimum transmission gate, open while clk is low
XM2 d clkp master vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* minimum pull-up
XM3 masterb rstb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* minimum pull-up
XM4 masterb master vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* series pull-downs at twice minimum to balance the NAND edges
XM5 masterb master mfoot vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* series pull-downs at twice minimum to balance the NAND edges
XM6 mfoot rstb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* minimum keeper inverter
XM7 mkeep masterb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* minimum keeper inverter
XM8 mkeep masterb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* minimum keeper gate, closed while clk is high
XM9 mkeep clkp master vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* minimum keeper gate, closed while clk is high
XM10 mkeep clkn master vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* SLAVE
* minimum transmission gate, open while clk is high
XM11 masterb clkp slave vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* minimum transmission gate, open while clk is high
XM12 masterb clkn slave vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* series pull-ups at four times minimum, q drives the next stage and two buffers
XM13 stop rst vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
* series pull-ups at four times minimum, q drives the next stage and two buffers
XM14 q slave stop vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
* minimum pull-down
XM15 q slave vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* minimum pull-down
XM16 q rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* keeper inverter, also the qb output for the feedback gate and state buffer
XM17 qb q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* keeper inverter, also the qb output for the feedback gate and state buffer
XM18 qb q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* minimum keeper gate, closed while clk is low
XM19 qb clkn slave vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* minimum keeper gate, closed while clk is low
XM20 qb clkp slave vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* wire
Cw1 q vss 1f
.ends div10_flop

* Inverter for the clock tree and output buffers
.subckt div10_inverter vdd vss a y wn=0.42 wp=0.84
* width set by each instance
XM1 y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 AD={wn*0.29} AS={wn*0.29} PD={2*(wn+0.29)} PS={2*(wn+0.29)}
* width set by each instance
XM2 y a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 AD={wp*0.29} AS={wp*0.29} PD={2*(wp+0.29)} PS={2*(wp+0.29)}
.ends div10_inverter

.subckt div10 vdd vss clk rst out state4 state3 state2 state1 state0

* CLOCK TREE
* one load on the div2 output
Xclkn vdd vss clk clkn div10_inverter wn=1 wp=2
* twenty transmission-gate inputs on each phase
Xclkp vdd vss clkn clkp div10_inverter wn=1 wp=2

* RESET BUFFER
* one small load on the logic's reset flop
Xrstn vdd vss rst rstn div10_inverter wn=0.42 wp=0.84
* ten gate loads on each polarity
Xrsti vdd vss rstn rsti div10_inverter wn=1 wp=2
* ten gate loads on each polarity
Xrstb vdd vss rsti rstb div10_inverter wn=1 wp=2

* SELF-CORRECTING FEEDBACK
* d0 = not (q4 or (q3 and qb0)), which pulls every unused state into the count
* pull-down of q4, minimum
XM1 d0 q4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* series pull-down pair, twice minimum
XM2 d0 q3 foot vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* series pull-down pair, twice minimum
XM3 foot qb0 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* series pull-up, four times minimum for two pfets in series
XM4 ptop q4 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
* parallel pull-ups, four times minimum
XM5 d0 q3 ptop vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
* parallel pull-ups, four times minimum
XM6 d0 qb0 ptop vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94

* COUNTER
Xflop0 vdd vss d0 clkp clkn rsti rstb q0 qb0 div10_flop
Xflop1 vdd vss q0 clkp clkn rsti rstb q1 qb1 div10_flop
Xflop2 vdd vss q1 clkp clkn rsti rstb q2 qb2 div10_flop
Xflop3 vdd vss q2 clkp clkn rsti rstb q3 qb3 div10_flop
Xflop4 vdd vss q3 clkp clkn rsti rstb q4 qb4 div10_flop

* STATE BUFFERS
* each drives a synchronizer flop and its wire
Xstate0 vdd vss qb0 state0 div10_inverter wn=0.42 wp=0.84
* each drives a synchronizer flop and its wire
Xstate1 vdd vss qb1 state1 div10_inverter wn=0.42 wp=0.84
* each drives a synchronizer flop and its wire
Xstate2 vdd vss qb2 state2 div10_inverter wn=0.42 wp=0.84
* each drives a synchronizer flop and its wire
Xstate3 vdd vss qb3 state3 div10_inverter wn=0.42 wp=0.84
* each drives a synchronizer flop and its wire
Xstate4 vdd vss qb4 state4 div10_inverter wn=0.42 wp=0.84

* OUTPUT BUFFER
* taken from the first stage, so out rises on the first clk edge after rst falls
Xout1 vdd vss q0 outb div10_inverter wn=0.42 wp=0.84
* drives the PFD input buffer and its wire
Xout2 vdd vss outb out div10_inverter wn=1 wp=2

* wire
Cw1 clkp vss 5f
* wire
Cw2 clkn vss 5f
* wire
Cw3 rsti vss 5f
* wire
Cw10 rstb vss 5f
* wire
Cw4 out vss 5f
* wire
Cw5 state0 vss 10f
* wire
Cw6 state1 vss 10f
* wire
Cw7 state2 vss 10f
* wire
Cw8 state3 vss 10f
* wire
Cw9 state4 vss 10f
.ends div10
