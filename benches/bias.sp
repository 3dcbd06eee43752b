bias start-up, operating point and shutdown

vdd vdd 0 {vdd}
* the header mirror draws from its own supply, so i(vdd) is the cell alone
vload vload 0 {vdd}

* ENABLE
* en rises at 0.2 us and falls at 2.2 us, 100 ps edges behind 1 kohm
ven enraw 0 pwl(0 0 0.2u 0 0.2001u {vdd} 2.2u {vdd} 2.2001u 0)
ren enraw en 1k
* input of a logic buffer
cen en 0 5f

xbias vdd 0 en nbias pbias bias

* LOADS
* nbias mirror standing in for the delay-line DAC input, drain held near its operating point
xdac ddac nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
vdac ddac 0 0.9
* DAC gates and their wiring
cdac nbias 0 200f
* pbias mirror standing in for the DCO header, drain held near the ring supply
xhead dhead pbias vload vload sky130_fd_pr__pfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
vhead dhead 0 {vdd-0.8}
* header gate and its wiring
chead pbias 0 200f

.option method=trap
.tran 1n 3u

.control
run

meas tran vn_final find v(nbias) at=2.1u
meas tran vp_final find v(pbias) at=2.1u
meas tran in_final avg i(vdac) from=2.0u to=2.1u
meas tran ip_final avg i(vhead) from=2.0u to=2.1u
meas tran idd_on avg i(vdd) from=2.0u to=2.1u
meas tran idd_off avg i(vdd) from=2.9u to=3.0u
meas tran vn_off find v(nbias) at=3u
meas tran vsupply find v(vdd) at=2u

* settling: last time nbias is more than 1% from its final value
let nerr = abs(v(nbias) - vn_final) / vn_final
let perr = abs(v(pbias) - vp_final) / (vsupply - vp_final)
meas tran tn_settle when nerr=0.01 cross=last from=0.2u to=2.1u
meas tran tp_settle when perr=0.01 cross=last from=0.2u to=2.1u

let settle_us = (max(tn_settle, tp_settle) - 0.2u) * 1e6
let nbias_v = vn_final
let pbias_v = vp_final
let ibias_ua = -in_final * 1e6
let ibias_p_ua = ip_final * 1e6
let bias_power_uw = -idd_on * vsupply * 1e6
let off_current_ua = -idd_off * 1e6
let nbias_off_v = vn_off
print settle_us nbias_v pbias_v ibias_ua ibias_p_ua bias_power_uw off_current_ua nbias_off_v
shell python3 -m telsil.cputime
.endc

.end
