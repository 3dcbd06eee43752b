.subckt clkbuf vdd vss in out

* STAGE 1
* under 5 fF on the dco output, wider than minimum to cut the trip point mismatch
XM1 first in vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 AD=0.232 AS=0.232 PD=2.18 PS=2.18
XM2 first in vdd vdd sky130_fd_pr__pfet_01v8 W=1.8 L=0.15 AD=0.522 AS=0.522 PD=4.18 PS=4.18

* STAGE 2
* strong NMOS pulls the duty back toward 50%
XM3 second first vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=0.15 AD=0.464 AS=0.464 PD=3.78 PS=3.78
XM4 second first vdd vdd sky130_fd_pr__pfet_01v8 W=2.9 L=0.15 AD=0.841 AS=0.841 PD=6.38 PS=6.38

* STAGE 3
* taper of about 2.6
XM5 third second vss vss sky130_fd_pr__nfet_01v8 W=3.4 L=0.15 AD=0.986 AS=0.986 PD=7.38 PS=7.38
XM6 third second vdd vdd sky130_fd_pr__pfet_01v8 W=7.5 L=0.15 AD=2.175 AS=2.175 PD=15.58 PS=15.58

* OUTPUT STAGE
* fast edges into the 200 fF serializer clock load keep the slow cold duty shift small
XM7 out third vss vss sky130_fd_pr__nfet_01v8 W=11 L=0.15 AD=3.19 AS=3.19 PD=22.58 PS=22.58
XM8 out third vdd vdd sky130_fd_pr__pfet_01v8 W=28 L=0.15 AD=8.12 AS=8.12 PD=56.58 PS=56.58

* wire
Cw1 first vss 1f
* wire
Cw2 second vss 2f
* wire
Cw3 third vss 4f
* wire
Cw4 out vss 10f
.ends clkbuf
