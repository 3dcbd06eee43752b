* TSPC divide-by-2 for telsil

.subckt div2 vdd vss clk q qb

* PRECHARGE STAGE
* series pair, twice the pull-down for a balanced edge
XM1 top state vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
* series pair, twice the pull-down for a balanced edge
XM2 first clk top vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
* single pull-down, kept small to load state lightly
XM3 first state vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 AD=0.174 AS=0.174 PD=1.78 PS=1.78

* EVALUATE STAGE
* precharges second within half a 1.5 GHz cycle at ss
XM4 second clk vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
* series pull-down pair sized for the ss discharge
XM5 second first foot2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* series pull-down pair sized for the ss discharge
XM6 foot2 clk vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* OUTPUT STAGE
* drives state, the feedback input and the output inverter
XM7 state second vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
* series pull-down pair, same as the evaluate stage
XM8 state clk foot3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* series pull-down pair, same as the evaluate stage
XM9 foot3 second vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* OUTPUT BUFFERS
* small first inverter to keep the dynamic state node light
XM10 qb state vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
* small first inverter to keep the dynamic state node light
XM11 qb state vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* drives the div10 clock buffer and wire
XM12 q qb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* drives the div10 clock buffer and wire
XM13 q qb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* wire
Cw1 state vss 1f
* wire
Cw2 q vss 3f
* wire
Cw3 qb vss 2f
.ends div2
