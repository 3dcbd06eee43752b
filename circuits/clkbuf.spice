.subckt clkbuf vdd vss in out

* STAGE 1
* small input, under 5 fF on the dco output; P/N ratio centres the trip point on the ring swing
XM1 first in vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM2 first in vdd vdd sky130_fd_pr__pfet_01v8 W=1.1 L=0.15 AD=0.319 AS=0.319 PD=2.78 PS=2.78

* STAGE 2
* taper of about 2.6
XM3 second first vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 AD=0.377 AS=0.377 PD=3.18 PS=3.18
XM4 second first vdd vdd sky130_fd_pr__pfet_01v8 W=2.9 L=0.15 AD=0.841 AS=0.841 PD=6.38 PS=6.38

* STAGE 3
* taper of about 2.6
XM5 third second vss vss sky130_fd_pr__nfet_01v8 W=3.4 L=0.15 AD=0.986 AS=0.986 PD=7.38 PS=7.38
XM6 third second vdd vdd sky130_fd_pr__pfet_01v8 W=7.5 L=0.15 AD=2.175 AS=2.175 PD=15.58 PS=15.58

* OUTPUT STAGE
* edges near 30 ps into the 200 fF serializer clock load
XM7 out third vss vss sky130_fd_pr__nfet_01v8 W=9 L=0.15 AD=2.61 AS=2.61 PD=18.58 PS=18.58
XM8 out third vdd vdd sky130_fd_pr__pfet_01v8 W=23 L=0.15 AD=6.67 AS=6.67 PD=46.58 PS=46.58

* wire
Cw1 first vss 1f
* wire
Cw2 second vss 2f
* wire
Cw3 third vss 4f
* wire
Cw4 out vss 10f
.ends clkbuf
