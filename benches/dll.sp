dll lock on its own arbiter decisions and tap timing

vdd vdd 0 {vdd}
* separate supply so the line's own power can be read
vline line_supply 0 {vdd}

* BIAS
vbias_en bias_en_drive 0 {vdd}
rbias_en bias_en_drive bias_en 1k
xbias vdd 0 bias_en nbias pbias bias
* dco header gate
cpbias pbias 0 200f

* REFERENCE
* 50 MHz, 50% duty, 80 ps edges behind 200 ohm
vref ref_drive 0 pulse(0 {vdd} 0.5n 80p 80p 9.92n 20n)
rref ref_drive ref 200

* CODES
* held by the control loop below, each behind the 1 kohm of a logic output
vcode11 code11 0 0
vcode10 code10 0 0
vcode9 code9 0 0
vcode8 code8 0 0
vcode7 code7 0 0
vcode6 code6 0 0
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
rcoarse3 code11 coarse3 1k
rcoarse2 code10 coarse2 1k
rcoarse1 code9 coarse1 1k
rcoarse0 code8 coarse0 1k
rfine7 code7 fine7 1k
rfine6 code6 fine6 1k
rfine5 code5 fine5 1k
rfine4 code4 fine4 1k
rfine3 code3 fine3 1k
rfine2 code2 fine2 1k
rfine1 code1 fine1 1k
rfine0 code0 fine0 1k

xline line_supply 0 nbias ref coarse3 coarse2 coarse1 coarse0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 early guard delay_line

* LOADS
* phase_select input gate and its wire, on every tap and mid
ctap0 tap0 0 8f
ctap1 tap1 0 8f
ctap2 tap2 0 8f
ctap3 tap3 0 8f
ctap4 tap4 0 8f
ctap5 tap5 0 8f
ctap6 tap6 0 8f
ctap7 tap7 0 8f
ctap8 tap8 0 8f
ctap9 tap9 0 8f
ctap10 tap10 0 8f
cmid1 mid1 0 8f
cmid2 mid2 0 8f
cmid3 mid3 0 8f
cmid4 mid4 0 8f
cmid5 mid5 0 8f
cmid6 mid6 0 8f
cmid7 mid7 0 8f
cmid8 mid8 0 8f
cmid9 mid9 0 8f
cmid10 mid10 0 8f
cmid11 mid11 0 8f
* logic flip-flop inputs
cearly early 0 3f
cguard guard 0 3f

.option method=trap

.control
* one transient, the code held two reference cycles in the walk and four in the fine search
* a code step kicks the delay by up to 200 ps for about three cycles, so fine decisions wait it out
* decisions are read at the falling reference edge
let supply = 0
let half = 0
let phase = 2
let coarse = 0
let fine = 128
let found = 0
let weight = 128
let fell_back = 0
let settle = 0
let read_time = 50.5n
let delay_min_ns = -1
let delay_max_ns = -1
let missing = 1

stop when time > 0.1n
tran 100p 2u
let supply = v(vdd)[length(v(vdd))-1]
let half = supply/2

* steps: 2 coarse walk, 3 fine search, 4 settle and measure
while phase < 5
  let rest = coarse*256 + fine
  let bit_weight = 2048
  foreach bit 11 10 9 8 7 6 5 4 3 2 1 0
    let level = 0
    if rest >= bit_weight
      let level = supply
      let rest = rest - bit_weight
    end
    alter vcode$bit dc = $&level
    let bit_weight = bit_weight/2
  end
  delete all
  stop when time > $&read_time
  resume

  if phase = 4
    let phase = 5
    break
  end

  let last = length(time) - 1
  let early_level = v(early)[last]
  let guard_level = v(guard)[last]
  let grow = 0
  if early_level > half
    let grow = 1
  end
  if guard_level < half
    let grow = 1
  end
  echo "step coarse $&coarse fine $&fine early $&early_level guard $&guard_level grow $&grow"
  let read_time = read_time + 40n
  if phase = 3
    let read_time = read_time + 40n
  end

  * coarse walk with fine at mid-scale
  if phase = 2
    if grow = 1
      if coarse < 15
        let coarse = coarse + 1
        continue
      end
    end
    let phase = 3
    let found = 0
    let weight = 128
    let fine = weight
    let read_time = read_time + 40n
    continue
  end

  * binary search of fine
  if phase = 3
    if grow = 1
      let found = fine
    end
    let weight = weight/2
    if weight >= 1
      let fine = found + weight
      continue
    end
    * lock lies below this coarse range, so search the range below once
    if found = 0
      if coarse > 0
        if fell_back = 0
          let fell_back = 1
          let coarse = coarse - 1
          let weight = 128
          let fine = weight
          continue
        end
      end
    end
    let fine = found
    let phase = 4
    let lock_start = read_time
    let read_time = read_time + 80n
    continue
  end
end

* locked taps over the last four cycles
let first_cycle = floor(lock_start/20n) + 1
let lost = 0
let worst_sum = 0
let tap10_sum = 0
foreach offset 0 1 2 3
  let cycle = first_cycle + $offset
  let start = -1
  meas tran start when v(tap0)=$&half rise=$&cycle
  if start < 0
    let lost = 1
  end
  let worst = 0
  foreach k 1 2 3 4 5 6 7 8 9 10
    let edge = -1
    meas tran edge when v(tap$k)=$&half rise=$&cycle
    if edge < 0
      let lost = 1
    end
    let error = (edge - start - $k*2n)*1e12
    if abs(error) > worst
      let worst = abs(error)
    end
    if $k = 10
      let tap10_sum = tap10_sum + error
    end
  end
  let worst_sum = worst_sum + worst
end
let window_start = first_cycle*20n
let window_stop = window_start + 80n
meas tran line_current avg i(vline) from=$&window_start to=$&window_stop
let tap_error_ps = worst_sum/4
let tap10_error_ps = tap10_sum/4
let dll_power_mw = -line_current*supply*1e3
let dll_coarse = coarse
let dll_fine = fine
if lost = 0
  print tap_error_ps
  print tap10_error_ps
else
  echo "a locked tap edge was not found"
end
print dll_coarse
print dll_fine
print dll_power_mw
.endc
.end
