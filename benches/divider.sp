divider chain from the DCO output to the PFD

.param fclk=1.5e9
.param tedge=60p
vdd vdd 0 {vdd}
* each divider on its own supply for its power
vdd2 vdd2 0 {vdd}
vdd10 vdd10 0 {vdd}

* DCO OUTPUT
* full-swing clock, 60 ps edges behind 100 ohm
vclk clksrc 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
rclk clksrc clk 100

* RESET
* retimed reset from a logic flop, falls at 7.1 ns
vrst rstsrc 0 pwl(0 {vdd} 7.1n {vdd} 7.2n 0)
rrst rstsrc rst 500
* logic flop output pin and wire
crst rst 0 3f

xdiv2 vdd2 0 clk div2clk div2clkb div2
* no load but wire on the unused phase
cqb div2clkb 0 2f

xdiv10 vdd10 0 div2clk rst div s4 s3 s2 s1 s0 div10

* LOADS
* synchronizer flop D pins
cs4 s4 0 2f
cs3 s3 0 2f
cs2 s2 0 2f
cs1 s1 0 2f
cs0 s0 0 2f
* the PFD as next stage, its reference input held low
xpfd vdd 0 0 div t7 t6 t5 t4 t3 t2 t1 t0 lead pfd_tdc

.option method=trap
.control
let fin = 1.5e9
tran 5p 70n

* DIVIDE-BY-2 PERIOD
meas tran vsupply find v(vdd) at=1n
let vhalf = vsupply / 2
meas tran t2a when v(div2clk)=vhalf rise=10
meas tran t2b when v(div2clk)=vhalf rise=30
let div2_period = (t2b - t2a) / 20
let div2_ok = abs(div2_period * fin / 2 - 1) lt 0.01

* DIVIDE-BY-10 PERIOD AND DUTY
meas tran t10a when v(div)=vhalf rise=2
meas tran t10f when v(div)=vhalf fall=2
meas tran t10b when v(div)=vhalf rise=4
let div10_period = (t10b - t10a) / 2
let div10_ok = abs(div10_period * fin / 20 - 1) lt 0.01
let div10_duty_pct = 100 * (t10f - t10a) / div10_period

* POWER
meas tran idd2 avg i(vdd2) from=t10a to=t10b
meas tran idd10 avg i(vdd10) from=t10a to=t10b
let div2_power_uw = -idd2 * vsupply * 1e6
let div10_power_uw = -idd10 * vsupply * 1e6

* RESET RELEASE
meas tran trst when v(rst)=vhalf fall=1
meas tran tfirst when v(div)=vhalf rise=1
let div_rst_edges = 0
let tsearch = trst
let k = 1
while k le 12
  meas tran tedge_k when v(div2clk)=vhalf rise=1 td=tsearch
  if tedge_k lt tfirst
    let div_rst_edges = div_rst_edges + 1
    let tsearch = tedge_k + 1p
  else
    break
  end
  let k = k + 1
end
let div_rst_delay_ns = (tfirst - trst) * 1e9

print div2_ok div10_ok div10_duty_pct div2_power_uw div10_power_uw div_rst_edges div_rst_delay_ns

* INSERTION DELAY AT 1.0 GHZ
alterparam fclk=1.0e9
reset
tran 5p 50n
meas tran vsupply2 find v(vdd) at=1n
let vhalf = vsupply2 / 2
meas tran tout when v(div)=vhalf rise=2
meas tran tmid when v(div2clk)=vhalf rise=last from=0 to=tout
meas tran tin when v(clk)=vhalf rise=last from=0 to=tmid
let div_delay_ps = (tout - tin) * 1e12
print div_delay_ps
shell python3 -m telsil.cputime
.endc

.end
