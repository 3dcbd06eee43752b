dco band and fine sweep, supply sensitivity at the lock code, injection pull against pulse offset from pulse_gen

vdd vdd 0 {vdd}

* BIAS AND ENABLE
vbias_en bias_en_drive 0 {vdd}
rbias_en bias_en_drive bias_en 1k
xbias vdd 0 bias_en nbias pbias bias
* each run starts the ring from en, edge shaped by 1 kohm into the enable gates
vdco_en dco_en_drive 0 pwl(0 0 0.1n 0 0.2n {vdd})
rdco_en dco_en_drive dco_en 1k

* CODES
vband4 band4_drive 0 0
vband3 band3_drive 0 0
vband2 band2_drive 0 0
vband1 band1_drive 0 0
vband0 band0_drive 0 0
vfine6 fine6_drive 0 0
vfine5 fine5_drive 0 0
vfine4 fine4_drive 0 0
vfine3 fine3_drive 0 0
vfine2 fine2_drive 0 0
vfine1 fine1_drive 0 0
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

* INJECTION
* held low through 1 kohm for the band and fine sweep, opened for the pull circuit
vinj inj_hold 0 0
rinj inj_hold inj 1k

* PULL INJECTOR
* pulse_gen at trim 128 behind its code resistors, placed only in the pull circuit below
.subckt pull_injector vdd vss sel inj
rtrim7 vdd trim7 1k
rtrim6 trim6 vss 1k
rtrim5 trim5 vss 1k
rtrim4 trim4 vss 1k
rtrim3 trim3 vss 1k
rtrim2 trim2 vss 1k
rtrim1 trim1 vss 1k
rtrim0 trim0 vss 1k
rpulse_en vdd pulse_en 1k
xpulse vdd vss pulse_en sel trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 inj pulse_gen
.ends pull_injector

* DCO AND LOADS
* own supply, so the ring's power is read apart
vdd_dco vdd_dco 0 {vdd}
xdco vdd_dco 0 pbias dco_en band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 inj ring dco
xbuf vdd 0 ring clk_out clkbuf
xdiv2 vdd 0 ring half half_b div2
* serializer clock input
cserializer clk_out 0 200f
* div10 clock input
chalf half 0 5f

.option method=trap

.control
* The pull circuit below includes this deck again, and its copy of this block must do nothing.
if $?pull_circuit
  echo "pull circuit loaded"
else
* lower priority, the braces keep PPID from ngspice for sh
shell renice -n 10 -p ${PPID}
set wr_singlescale
set wr_vecnames

* Bookkeeping lives in the const plot, since a vector made by let after a tran
* belongs to that tran plot and goes when the plot is destroyed.
setplot const
let supply = 0
let level = 0
let bit = 0
let band = 0
let fine_value = 0
let code = 0
let period_guess = 0
let stop_time = 0
let time_step = 0
let group = 0
let switch_time = 0
let settle_time = 0
let attempt = 0
let edge_first = 0
let edge_second = 0
let fast = vector(32)
let slow = vector(32)
let fine_range = vector(32)
let f_low_ghz = 0
let f_high_ghz = 0
let overlap_pct = 0
let share = 0
let fine_sign = 0
let target = 1.0
let best = 0
let middle = 0
let lock_band = 0
let lock_fine = 0
let fine_lower = 0
let fine_upper = 0
let f_lower = 0
let f_upper = 0
let fine_lsb_mhz = 0
let lock_ghz = 0
let power_mw = 0
let period = 0
let spacing = 0
let first_select = 0
let pull_stop = 0
let pulse_count = 20
let supply_low = 0
let supply_high = 0

op
let supply = v(vdd)
destroy all

* BAND SWEEP
* Each group of eight bands is one run that stops, switches the code and resumes, which saves a
* start-up for every code. A code settles for half a period before two rising edges give its period.
let period_guess = 0.8n
let group = 0
while group < 4
  let code = 0
  let band = 8 * group
  let fine_value = 0
  let time_step = period_guess / 50
  let switch_time = 0.4n + 4 * period_guess
  while code < 16
    let bit = 0
    while bit < 5
      let level = supply * (floor(band / 2^bit) - 2 * floor(band / 2^(bit + 1)))
      alter vband$&bit dc = $&level
      let bit = bit + 1
    end
    let bit = 0
    while bit < 7
      let level = supply * (floor(fine_value / 2^bit) - 2 * floor(fine_value / 2^(bit + 1)))
      alter vfine$&bit dc = $&level
      let bit = bit + 1
    end
    let settle_time = switch_time + 0.5 * period_guess
    let stop_time = switch_time + 3.2 * period_guess
    delete all
    stop when time > $&stop_time
    if code = 0
      tran $&time_step 200n
    else
      resume
    end
    let edge_first = 0
    let edge_second = 0
    meas tran edge_first when v(ring)=0.9 rise=1 from=$&settle_time
    meas tran edge_second when v(ring)=0.9 rise=2 from=$&settle_time

    * a much slower code runs on until its second edge
    let attempt = 0
    while edge_second <= edge_first
      let attempt = attempt + 1
      if attempt > 3
        echo "band $&band fine $&fine_value: no second rising edge"
        break
      end
      let stop_time = stop_time + 1.5 * period_guess
      delete all
      stop when time > $&stop_time
      resume
      meas tran edge_first when v(ring)=0.9 rise=1 from=$&settle_time
      meas tran edge_second when v(ring)=0.9 rise=2 from=$&settle_time
    end
    let period_guess = edge_second - edge_first
    if fine_value = 0
      let fast[band] = 1e-9 / period_guess
    else
      let slow[band] = 1e-9 / period_guess
    end
    let switch_time = stop_time

    * next code: the slow end of this band, or the fast end of the next
    if fine_value = 0
      let fine_value = 127
    else
      let fine_value = 0
      let band = band + 1
    end
    let code = code + 1
  end
  destroy all
  let period_guess = 1e-9 / fast[band - 1]
  let group = group + 1
end

* COVERAGE FIGURES
* frequency rises as the band code falls
let f_low_ghz = slow[31]
let f_high_ghz = fast[0]
let fine_range = fast - slow
let overlap_pct = 1e3
let band = 0
while band < 31
  let share = 100 * (fast[band + 1] - slow[band]) / fine_range[band]
  if share < overlap_pct
    let overlap_pct = share
  end
  let band = band + 1
end
let fine_sign = -1
if slow[0] > fast[0]
  let fine_sign = 1
end

* band whose fine range holds 1.000 GHz nearest its middle
let best = 1e3
let lock_band = -1
let band = 0
while band < 32
  let middle = abs(target - (fast[band] + slow[band]) / 2)
  if slow[band] <= target
    if fast[band] >= target
      if middle < best
        let best = middle
        let lock_band = band
      end
    end
  end
  let band = band + 1
end
if lock_band < 0
  echo "no band holds 1.000 GHz"
  let lock_band = 0
end
let bit = 0
while bit < 5
  let level = supply * (floor(lock_band / 2^bit) - 2 * floor(lock_band / 2^(bit + 1)))
  alter vband$&bit dc = $&level
  let bit = bit + 1
end

* FINE STEP
* Two fine codes 16 apart around the linear estimate give the local LSB and the 1.000 GHz code,
* since the fine bank is not linear over its whole range.
let lock_fine = floor(127 * (fast[lock_band] - target) / fine_range[lock_band] + 0.5)
let fine_lower = lock_fine - 8
if fine_lower < 0
  let fine_lower = 0
end
let fine_upper = fine_lower + 16
if fine_upper > 127
  let fine_upper = 127
  let fine_lower = 111
end
let bit = 0
while bit < 7
  let level = supply * (floor(fine_lower / 2^bit) - 2 * floor(fine_lower / 2^(bit + 1)))
  alter vfine$&bit dc = $&level
  let bit = bit + 1
end
delete all
stop when time > 6.5n
tran 20p 20n
meas tran edge_first when v(ring)=0.9 rise=1 from=3n
meas tran edge_last when v(ring)=0.9 rise=3 from=3n
let f_lower = 2e-9 / (edge_last - edge_first)

let bit = 0
while bit < 7
  let level = supply * (floor(fine_upper / 2^bit) - 2 * floor(fine_upper / 2^(bit + 1)))
  alter vfine$&bit dc = $&level
  let bit = bit + 1
end
delete all
stop when time > 11n
resume
meas tran edge_first when v(ring)=0.9 rise=1 from=7.5n
meas tran edge_last when v(ring)=0.9 rise=3 from=7.5n
let f_upper = 2e-9 / (edge_last - edge_first)
let fine_lsb_mhz = 1e3 * (f_lower - f_upper) / (fine_upper - fine_lower)
let lock_fine = fine_lower + floor((f_lower - target) / (f_lower - f_upper) * (fine_upper - fine_lower) + 0.5)
if lock_fine < 0
  let lock_fine = 0
end
if lock_fine > 127
  let lock_fine = 127
end
print f_low_ghz f_high_ghz overlap_pct fine_lsb_mhz fine_sign lock_band lock_fine

* lock code period
let bit = 0
while bit < 7
  let level = supply * (floor(lock_fine / 2^bit) - 2 * floor(lock_fine / 2^(bit + 1)))
  alter vfine$&bit dc = $&level
  let bit = bit + 1
end
delete all
stop when time > 16n
resume
meas tran period_start when v(ring)=0.9 rise=1 from=12n
meas tran period_end when v(ring)=0.9 rise=4 from=12n
let period = (period_end - period_start) / 3
let lock_ghz = 1e-9 / period
meas tran dco_supply avg i(vdd_dco) from=$&period_start to=$&period_end
let power_mw = -1e3 * dco_supply * supply
print lock_ghz period power_mw
destroy all

* SUPPLY SENSITIVITY
* Each supply has its own run from the operating point, since a step within one run would read the
* bias's settling as well. The bias moves with the DCO's supply, as on the chip, and the code lines
* stay at the nominal level, as their buffers have their own supply in the loop.
let supply_low = supply - 0.01
let supply_high = supply + 0.01
alter vdd dc = $&supply_low
alter vdd_dco dc = $&supply_low
delete all
tran 15p 18n
wrdata supply_low.txt v(ring) v(vdd_dco)
destroy all

alter vdd dc = $&supply_high
alter vdd_dco dc = $&supply_high
tran 15p 18n
wrdata supply_high.txt v(ring) v(vdd_dco)
destroy all

* PULL CIRCUIT
* pulse_gen costs about eight times the rest of the deck at every time point, so only the pull
* sweep carries it. ngspice holds one netlist a circuit, so we load a second circuit that includes
* this deck again (signoff runs it as run.sp) and adds pulse_gen on inj. signoff supplies only the
* cells that the first circuit places, so pulse_gen comes from its schematic under $ROOT.
set pull_circuit
echo "dco pull circuit" > pull_circuit.sp
echo ".include $inputdir/run.sp" >> pull_circuit.sp
echo ".include $ROOT/circuits/pulse_gen.spice" >> pull_circuit.sp
echo "vsel sel_drive 0 pulse(0 0 1u 60p 60p 300p 2u)" >> pull_circuit.sp
echo "rsel sel_drive sel 300" >> pull_circuit.sp
echo "xinjector vdd 0 sel inj pull_injector" >> pull_circuit.sp
echo ".end" >> pull_circuit.sp
source pull_circuit.sp

* lock code and trim 128; inj is left to pulse_gen
alter rinj = 1e9
let bit = 0
while bit < 5
  let level = supply * (floor(lock_band / 2^bit) - 2 * floor(lock_band / 2^(bit + 1)))
  alter vband$&bit dc = $&level
  let bit = bit + 1
end
let bit = 0
while bit < 7
  let level = supply * (floor(lock_fine / 2^bit) - 2 * floor(lock_fine / 2^(bit + 1)))
  alter vfine$&bit dc = $&level
  let bit = bit + 1
end

* PULL SWEEP
* Select edges come every three and a bit periods, so each pulse lands about 105 ps later on the
* ring than the one before, faster than the pull can follow. 20 pulses cover the period twice, and
* the second pass falls halfway between the points of the first.
* The ring runs free for about 8 ns before the first pulse, which sets the reference periods.
let spacing = 3 * period + period / 9.5
let first_select = 5n
let pull_stop = first_select + (pulse_count + 0.7) * spacing + 3n

* The select window is 1 ns wide, since a 300 ps one ends before pulse_gen at trim 128 fires at ss.
alter @vsel[pulse] = [ 0 $&supply $&first_select 60p 60p 1n $&spacing ]
tran 20p $&pull_stop
wrdata pull_wave.txt v(xdco.a) v(xdco.b) v(ring) v(inj)
setplot new
let ring_period = vector(1)
let ring_period[0] = const.period
let ring_supply = vector(1)
let ring_supply[0] = const.supply
wrdata pull_reference.txt ring_period ring_supply
shell python3 -m telsil.cputime
end
.endc

.end
