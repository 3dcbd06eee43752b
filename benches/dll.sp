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
* Set by the control loop below, each behind the 1 kohm of a logic output. The sources start
* at coarse 13, fine 89, so the operating point is taken at the start code.
vcode11 code11 0 {vdd}
vcode10 code10 0 {vdd}
vcode9 code9 0 0
vcode8 code8 0 {vdd}
vcode7 code7 0 0
vcode6 code6 0 {vdd}
vcode5 code5 0 0
vcode4 code4 0 {vdd}
vcode3 code3 0 {vdd}
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 {vdd}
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
* The code is first estimated from the delay of the first edge, then once more from a settled
* edge, and then moved one fine step at a time on the arbiter's decisions. An edge counts only
* once its tap 10 delay has moved less than settle_limit from the edge before it, because the
* starve gate lines take several cycles to follow a large code step.
let period = 20n
let first_launch = 0.5n
let coarse_in_fine = 171
* code at which the line current would reach zero, in fine steps, and the ratio of the settled
* delay to that of the first edge after the operating point
let zero_code = 3450
let first_cycle = 1.013
let settle_limit = 3p
let coarse = 13
let fine = 89

* FIRST EDGE
stop when time > 0.1n
tran 50p 1u
let supply = v(vdd)[length(v(vdd))-1]
let half = supply/2
let until = first_launch + 20n
let risen = 0
while risen = 0
  delete all
  stop when time > $&until
  resume
  if vecmax(v(tap10)) > half
    let risen = 1
  else
    let until = until + 1n
    if until > first_launch + 80n
      let risen = 2
    end
  end
end
if risen = 2
  echo "the first edge did not reach tap 10"
  quit
end
meas tran edge_start when v(tap0)=$&half rise=1
meas tran edge_end when v(tap10)=$&half rise=1
let first_delay = edge_end - edge_start

* estimate on a line current taken as linear in the code
let code_a = coarse*coarse_in_fine + fine
let code_b = zero_code - (zero_code - code_a)*first_delay*first_cycle/period
let coarse = floor((code_b - 128)/coarse_in_fine + 0.5)
if coarse < 0
  let coarse = 0
end
if coarse > 15
  let coarse = 15
end
let fine = floor(code_b - coarse*coarse_in_fine + 0.5)
if fine < 16
  let fine = 16
end
if fine > 239
  let fine = 239
end
echo "first edge $&first_delay s at code $&code_a, estimate coarse $&coarse fine $&fine"

* SEARCH
let history = vector(60)*0
let phase = 1
let estimates = 0
let code_before = 0
let delay_before = 0
let decisions = 0
let grown_at = -1
let short_at = 256
let grown_delay = 0
let short_delay = 0
let lock_fine = -1
let failed = 0
let now = until
let apply = 1
while phase < 3
  if apply = 1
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
    let first_full = ceil((now - first_launch)/period)
    let edge = first_full - 1
    let last_step_edge = edge
    * the edge in flight joins the extrapolation only if it left within 2 ns of the step
    let oldest = first_full
    if now - first_launch - edge*period < 2n
      let oldest = edge
    end
    let apply = 0
  end

  let launch = first_launch + edge*period
  let now = launch + period + 6.5n
  if phase = 1
    let now = now + 4n
  end
  delete all
  stop when time > $&now
  resume

  meas tran edge_start when v(tap0)=$&half rise=1 td=$&launch
  let window = edge_start + 10n
  meas tran edge_end when v(tap10)=$&half rise=1 td=$&window
  let history[$&edge] = edge_end - edge_start
  let last = length(time) - 1
  let grow = 0
  if v(early)[last] > half
    let grow = 1
  end
  if v(guard)[last] < half
    let grow = 1
  end
  let edge = edge + 1
  if edge - 1 < first_full
    continue
  end
  let change = abs(history[edge-1] - history[edge-2])

  * second estimate, from a settled or extrapolated edge
  if phase = 1
    let settled_delay = 0
    if change < settle_limit
      let settled_delay = history[edge-1]
    else
      if edge - 3 >= oldest
        let first_change = history[edge-2] - history[edge-3]
        let second_change = history[edge-1] - history[edge-2]
        let ratio = second_change/first_change
        if ratio > 0
          if ratio < 0.6
            let settled_delay = history[edge-1] + second_change*ratio/(1 - ratio)
          end
        end
        if settled_delay = 0
          if edge - 3 > first_full + 2
            let settled_delay = history[edge-1]
          end
        end
      end
    end
    if settled_delay > 0
      let code_now = coarse*coarse_in_fine + fine
      * secant on the last two settled codes where they lie apart, else the line model
      let slope = -1/settled_delay/(zero_code - code_now)
      if estimates > 0
        if abs(code_now - code_before) >= 4
          let slope = (1/settled_delay - 1/delay_before)/(code_now - code_before)
        end
      end
      let code_c = code_now + (1/period - 1/settled_delay)/slope
      let target = code_c - coarse*coarse_in_fine
      echo "settled estimate $&settled_delay s at coarse $&coarse fine $&fine, target fine $&target"
      let estimates = estimates + 1
      let code_before = code_now
      let delay_before = settled_delay
      if abs(code_c - code_now) <= 3
        let phase = 2
      end
      if estimates >= 5
        let phase = 2
      end
      let fine_before = fine
      let coarse_before = coarse
      let fine = ceil(target)
      * a target off the fine range moves coarse and re-centres fine
      if fine < 16
        let coarse = floor((code_c - 128)/coarse_in_fine + 0.5)
      end
      if fine > 239
        let coarse = floor((code_c - 128)/coarse_in_fine + 0.5)
      end
      if coarse < 0
        let coarse = 0
      end
      if coarse > 15
        let coarse = 15
      end
      let fine = ceil(code_c - coarse*coarse_in_fine)
      if fine < 1
        let fine = 1
      end
      if fine > 254
        let fine = 254
      end
      if fine <> fine_before
        let apply = 1
      end
      if coarse <> coarse_before
        let apply = 1
        let phase = 1
      end
    end
    continue
  end

  if change > settle_limit
    continue
  end

  * arbiter decisions, one fine step at a time until they flip
  if phase = 2
    let decisions = decisions + 1
    let decision_delay = history[edge-1]
    echo "decision coarse $&coarse fine $&fine tap10 $&decision_delay s grow $&grow"
    if grow = 1
      if fine > grown_at
        let grown_at = fine
        let grown_delay = decision_delay
      end
    else
      if fine < short_at
        let short_at = fine
        let short_delay = decision_delay
      end
    end
    * Either code of the flipping pair is a lock point of the bang-bang loop, so the line stays
    * at the code just decided and its settled edge is measured without another step.
    if short_at - grown_at = 1
      let lock_fine = fine
      let measure_edge = edge - 1
      let phase = 3
      continue
    end
    if decisions > 12
      let failed = 1
      let phase = 3
      continue
    end
    if grow = 1
      let fine = fine + 1
    else
      let fine = fine - 1
    end
    if fine < 0
      let failed = 1
      let phase = 3
    end
    if fine > 255
      let failed = 1
      let phase = 3
    end
    let apply = 1
    continue
  end
end

if failed = 1
  echo "no lock: the decisions did not flip within the fine range or the decision count"
  shell python3 -m telsil.cputime
  quit
end

* LOCKED TAPS
* the settled edge at the lock code and the one after it
let end_time = first_launch + (measure_edge + 2)*period + 6.5n
delete all
stop when time > $&end_time
resume
let tap_sum = vector(11)*0
foreach cycle 0 1
  let launch = first_launch + (measure_edge + $cycle)*period
  meas tran start when v(tap0)=$&half rise=1 td=$&launch
  foreach k 1 2 3 4 5 6 7 8 9 10
    let window = start + $k*2n - 1n
    meas tran tap_edge when v(tap$k)=$&half rise=1 td=$&window
    let tap_sum[$k] = tap_sum[$k] + tap_edge - start - $k*2n
  end
  let index = measure_edge + $cycle
  let history[$&index] = tap_edge - start
end

* tap 10 on every edge after the last code step
let cycle = last_step_edge
while cycle <= measure_edge + 1
  let tap10_ps = (history[cycle] - period)*1e12
  echo "edge $&cycle tap10 error $&tap10_ps ps"
  let cycle = cycle + 1
end

let tap_offset_ps = tap_sum/2*1e12
let tap_error_ps = vecmax(abs(tap_offset_ps))
let tap10_error_ps = tap_offset_ps[10]
let tap5_error_ps = tap_offset_ps[5]
let window_start = first_launch + measure_edge*period
let window_stop = window_start + 2*period
meas tran line_current avg i(vline) from=$&window_start to=$&window_stop
let dll_power_mw = -line_current*supply*1e3
let dll_coarse = coarse
let dll_fine = lock_fine
let dll_decisions = decisions
* tap 10 moves this much for the fine step at the lock, read on the two decision edges
let dll_lsb_ps = (short_delay - grown_delay)*1e12
let dll_lock_ns = end_time*1e9
print tap_offset_ps
print tap_error_ps
print tap5_error_ps
print tap10_error_ps
print dll_coarse
print dll_fine
print dll_decisions
print dll_lsb_ps
print dll_lock_ns
print dll_power_mw
shell python3 -m telsil.cputime
.endc
.end
