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
* set by the control loop below, each behind the 1 kohm of a logic output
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

* PHASE SELECT
* every window masked, each mask bit held low by a logic output
rmask9 mask9 0 1k
rmask8 mask8 0 1k
rmask7 mask7 0 1k
rmask6 mask6 0 1k
rmask5 mask5 0 1k
rmask4 mask4 0 1k
rmask3 mask3 0 1k
rmask2 mask2 0 1k
rmask1 mask1 0 1k
rmask0 mask0 0 1k
xselect vdd 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11
+ mask9 mask8 mask7 mask6 mask5 mask4 mask3 mask2 mask1 mask0 sel phase_select

* LOADS
* pulse_gen sel input, a minimum inverter, and its wire
csel sel 0 3f
* logic flip-flop inputs
cearly early 0 3f
cguard guard 0 3f

.option method=trap
.options klu

.control
* One decision every two reference cycles. The decision is read 6.5 ns after a rising
* reference edge, once the early and guard flip-flops have taken it, and the next code is
* applied at once. The decision read one cycle later would come from the edge then in the
* line, which ran its first stages on the old code and through the step's kick, so it is
* skipped. The edge after it starts 13.5 ns after the step.
let supply = 0
let half = 0
let phase = 2
let coarse = 0
let fine = 128
let found = 0
let weight = 64
let fell_back = 0
let read_time = 27n
let lock_start = 0

stop when time > 0.1n
tran 50p 2u
let supply = v(vdd)[length(v(vdd))-1]
let half = supply/2

* phases: 2 coarse walk, 3 fine search, 4 settle and measure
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
  echo "decision coarse $&coarse fine $&fine early $&early_level guard $&guard_level grow $&grow"
  let read_time = read_time + 40n

  * coarse walk with fine at mid-scale
  if phase = 2
    if grow = 1
      if coarse < 15
        let coarse = coarse + 1
        continue
      end
    end
    * mid-scale has just read long, so the search starts one weight lower
    let phase = 3
    let found = 0
    let weight = 64
    let fine = weight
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
    * every trial read long, so the lock lies in the coarse range below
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
    let lock_start = read_time - 40n
    let read_time = read_time + 40n
    continue
  end
end

* LOCKED TAPS
* three edges launched after the final code has settled for one cycle
let lost = 0
let tap_sum = vector(11)*0
foreach cycle 1 2 3
  let launch = lock_start + $cycle*20n - 7n
  let start = -1
  meas tran start when v(tap0)=$&half rise=1 td=$&launch
  if start < 0
    let lost = 1
  end
  foreach k 1 2 3 4 5 6 7 8 9 10
    let window = start + $k*2n - 1n
    let edge = -1
    meas tran edge when v(tap$k)=$&half rise=1 td=$&window
    if edge < 0
      let lost = 1
    end
    let tap_sum[$k] = tap_sum[$k] + edge - start - $k*2n
  end
end
let tap_offset_ps = tap_sum/3*1e12
let tap_error_ps = vecmax(abs(tap_offset_ps))
let tap10_error_ps = tap_offset_ps[10]

let window_start = lock_start + 13n
let window_stop = window_start + 60n
meas tran line_current avg i(vline) from=$&window_start to=$&window_stop
let dll_power_mw = -line_current*supply*1e3
let dll_coarse = coarse
let dll_fine = fine
print tap_offset_ps
if lost = 0
  print tap_error_ps
  print tap10_error_ps
else
  echo "a locked tap edge was not found"
end
print dll_coarse
print dll_fine
print dll_power_mw
shell python3 -m telsil.cputime
.endc
.end
