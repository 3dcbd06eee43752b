* Beta-multiplier bias for telsil

.subckt bias vdd vss en nbias pbias

* ENABLE
* minimum inverter, drives only gates
XM1 enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* minimum inverter
XM2 enb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26

* CORE
* the output convention itself: 20 uA in W=2 L=1, so blocks mirror 1:1
XM3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* four times XM3 (K = 4) at the same length
XM4 pbias nbias source vss sky130_fd_pr__nfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* the pbias convention device, diode side of the mirror
XM5 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* matched to XM5 for a 1:1 mirror into XM3
XM6 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* length set for 20 uA at tt with K = 4
XR1 source vss vss sky130_fd_pr__res_high_po_0p35 L=5.2

* START-UP
* long weak pull-up, so the kick trips well below the running nbias
XM8 kickup enb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* weak pull-up, about 1 uA once the core runs
XM9 kick nbias kickup vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* strong against XM9, releases the kick as nbias passes Vt
XM10 kick nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* holds the kick off while disabled
XM11 kick enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* pulls pbias down until the core carries current
XM12 pbias kick vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* SHUTDOWN
* clamps pbias to vdd while disabled
XM13 pbias en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* clamps nbias to vss while disabled
XM14 nbias enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* DECOUPLING
* large MIM square against coupling from the delay-line DAC
XC1 nbias vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
* to vdd, so supply steps reach the DCO header gate and source together
XC2 vdd pbias sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

* wire
Cw1 nbias vss 10f
* wire
Cw2 pbias vss 10f
.ends bias
