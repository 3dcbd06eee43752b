dco and clock buffer duty cycle into the serializer load

vdd vdd 0 {vdd}

* BIAS AND ENABLE
vbias_en bias_en_drive 0 {vdd}
rbias_en bias_en_drive bias_en 1k
xbias vdd 0 bias_en nbias pbias bias
* the dco starts 0.2 ns in, edge shaped by 1 kohm into the enable gates
vdco_en dco_en_drive 0 pwl(0 0 0.2n 0 0.3n {vdd})
rdco_en dco_en_drive dco_en 1k

* CODES
* band 10, fine 62: near 1.000 GHz at tt
vband4 band4_drive 0 0
vband3 band3_drive 0 {vdd}
vband2 band2_drive 0 0
vband1 band1_drive 0 {vdd}
vband0 band0_drive 0 0
vfine6 fine6_drive 0 0
vfine5 fine5_drive 0 {vdd}
vfine4 fine4_drive 0 {vdd}
vfine3 fine3_drive 0 {vdd}
vfine2 fine2_drive 0 {vdd}
vfine1 fine1_drive 0 {vdd}
vfine0 fine0_drive 0 0
rband4 band4_drive band4 1k
rband3 band3_drive band3 1k
rband2 band2_drive band2 1k
rband1 band1_drive band1 1k
rband0 band0_drive band0 1k
rfine6 fine6_drive fine6 1k
rfine5 fine5_drive fine5 1k
rfine4 fine4_drive fine4 1k
rfine3 fine3_drive fine3 1k
rfine2 fine2_drive fine2 1k
rfine1 fine1_drive fine1 1k
rfine0 fine0_drive fine0 1k
* injection held off
rinj inj 0 1k

* DCO, BUFFER AND LOADS
xdco vdd 0 pbias dco_en band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 inj ring dco
xbuf vdd 0 ring clk_out clkbuf
xdiv2 vdd 0 ring half half_b div2
* div10 clock input
chalf half 0 5f
* serializer clock input
cserializer clk_out 0 200f

.option method=trap
.tran 5p 22n

.control
* lower priority, the braces keep PPID from ngspice for sh
shell renice -n 10 -p ${PPID}
run
let half = v(vdd)[0] / 2

* ten whole cycles after start-up
let cycles = 10
meas tran first_rise when v(clk_out)=$&half rise=4
meas tran last_rise when v(clk_out)=$&half rise=14
let period = (last_rise - first_rise) / cycles
let high = 0
let missing = 0
let k = 0
while k < cycles
  let start = first_rise + k * period - 0.25 * period
  let rise_at = -1
  let fall_at = -1
  meas tran rise_at when v(clk_out)=$&half rise=1 from=$&start
  meas tran fall_at when v(clk_out)=$&half fall=1 from=$&rise_at
  if rise_at < start or fall_at < rise_at
    let missing = missing + 1
  end
  let high = high + fall_at - rise_at
  let k = k + 1
end

if missing = 0
  let duty_pct = 100 * high / (cycles * period)
  let out_freq_ghz = 1e-9 / period
  print duty_pct out_freq_ghz
else
  echo "output bench: $&missing edges not found"
end
shell python3 -m telsil.cputime
.endc

.end
