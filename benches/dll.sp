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

* MISMATCH FLAG
* the kit's mismatch switch, 1 in a mismatch sample and 0 at a corner
vmismatch mismatch 0 {MC_MM_SWITCH}

* LOADS
* pulse_gen sel input, a minimum inverter, and its wire
csel sel 0 3f
* logic flip-flop inputs
cearly early 0 3f
cguard guard 0 3f

.option method=trap
.options klu

.control
* lower priority, the braces keep PPID from ngspice for sh
shell renice -n 10 -p ${PPID}
* The code is first estimated from the delay of the first edge, then from settled edges, and then
* moved one fine step at a time on the arbiter's decisions. The starve gate lines take several
* cycles to follow a code step, so an edge counts as settled only once the move of tap 10 still to
* come, taken as a geometric series of the last change, is under residual_limit. The series ratio
* is measured on three edges at one code wherever the changes shrink, the largest such ratio
* standing for the run, and is taken as 0.25 until then, which is a 3 ps limit on the change.
let period = 20n
let first_launch = 0.5n
let coarse_in_fine = 171
* code at which the line current would reach zero, in fine steps, and the ratio of the settled
* delay to that of the first edge after the operating point
let zero_code = 3450
let first_cycle = 1.0075
let residual_limit = 1p
let default_ratio = 0.25
* the arbiter flips with tap 10 between 3 and 10 ps early at the corners
let flip_error = -5p
* The arbiter's latch is read this long after tap 0 of the edge that closes its window, and the
* code changes then. The early flop samples the same latch 2 ns later at tap 1, but waiting for
* it would leave the next edge's first stage at the old code.
let read_delay = 0.8n
let coarse = 13
let fine = 89

* FIRST EDGE
stop when time > 0.1n
tran 20p 1u
let supply = v(vdd)[length(v(vdd))-1]
let half = supply/2
let until = first_launch + 8n
delete all
stop when time > $&until
resume
meas tran edge_start when v(tap0)=$&half rise=1
let tap0_delay = edge_start - first_launch

* the estimate goes in just ahead of tap 0 of the second edge, so that edge runs at it
let until = edge_start + period - 0.3n
let risen = 0
while risen = 0
  delete all
  stop when time > $&until
  resume
  if vecmax(v(tap10)) > half
    let risen = 1
  else
    let until = until + 0.25n
    if until > first_launch + 80n
      let risen = 2
    end
  end
end
if risen = 2
  echo "the first edge did not reach tap 10"
  quit
end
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
let learned_ratio = 0
let latched = -1
let latched_edge = -1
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
    * an edge whose tap 0 passed less than 1 ns before the step counts as run at the new code
    let first_full = ceil((now - first_launch - tap0_delay - 1n)/period)
    let edge = first_full
    let apply = 0
  end

  * READ
  let launch = first_launch + edge*period
  let now = launch + period + tap0_delay + read_delay
  delete all
  stop when time > $&now
  resume
  * wait for tap 0 of the next edge and tap 10 of this one, both high while the latch holds
  let waited = 0
  let last = length(time) - 1
  while v(tap0)[last] < half
    let now = now + 0.5n
    let waited = waited + 1
    if waited > 20
      echo "tap 0 of edge $&edge did not follow"
      quit
    end
    delete all
    stop when time > $&now
    resume
    let last = length(time) - 1
  end
  while v(tap10)[last] < half
    let now = now + 0.5n
    let waited = waited + 1
    if waited > 20
      echo "tap 10 of edge $&edge did not rise"
      quit
    end
    delete all
    stop when time > $&now
    resume
    let last = length(time) - 1
  end
  meas tran edge_start when v(tap0)=$&half rise=1 td=$&launch
  let window = edge_start + 10n
  meas tran edge_end when v(tap10)=$&half rise=1 td=$&window
  let history[$&edge] = edge_end - edge_start
  let tap0_delay = edge_start - launch
  if abs(v(xline.xarbiter.hold_a)[last] - v(xline.xarbiter.hold_b)[last]) < half
    echo "the arbiter has not resolved edge $&edge"
    quit
  end
  let early_now = 0
  if v(early)[last] > half
    let early_now = 1
  end
  if latched_edge = edge - 1
    if early_now <> latched
      echo "the early flop disagrees with the arbiter on edge $&latched_edge"
      quit
    end
  end
  let latched = 0
  if v(xline.decision)[last] > half
    let latched = 1
  end
  let latched_edge = edge
  let grow = latched
  if v(guard)[last] < half
    let grow = 1
  end
  let edge_delay = history[edge]
  echo "edge $&edge coarse $&coarse fine $&fine tap10 $&edge_delay s grow $&grow at $&now s"
  let edge = edge + 1

  * SETTLING
  let settled = 0
  let from_estimate = 0
  let settled_delay = 0
  if edge - 2 >= first_full
    let change = history[edge-1] - history[edge-2]
    let ratio = default_ratio
    let measured = 0
    if learned_ratio > 0
      let ratio = learned_ratio
      let measured = 1
    end
    * a ratio of small changes is mostly the 0.1 ps rounding of the measures
    if edge - 3 >= first_full
      let first_change = history[edge-2] - history[edge-3]
      if abs(first_change) > 10p
        let edge_ratio = change/first_change
        if edge_ratio > 0
          if edge_ratio < 0.6
            let ratio = edge_ratio
            let measured = 1
            if edge_ratio > learned_ratio
              let learned_ratio = edge_ratio
            end
          end
        end
      end
    end
    let residual = change*ratio/(1 - ratio)
    if abs(residual) < residual_limit
      let settled = 1
    end
    if settled + measured > 0
      let settled_delay = history[edge-1] + residual
    end
    if edge - 3 > first_full + 2
      let settled_delay = history[edge-1]
    end
  end
  * An edge still moving toward the side it was decided on leaves the decision standing, since
  * the gate lines settle without overshoot. Such a decision may move the code but not end the
  * search, since the taps need a settled edge.
  let conclusive = settled
  if edge - 2 >= first_full
    if grow = 1
      if change < 0
        let conclusive = 1
      end
    else
      if change > 0
        let conclusive = 1
      end
    end
  end
  let code_now = coarse*coarse_in_fine + fine

  * settled or extrapolated estimate
  if phase = 1
    if settled_delay = 0
      continue
    end
    * Secant on the last two settled codes where they lie apart, else the line model. The first
    * edge, scaled to a settled one, stands in for a settled code where it is 30 to 200 fine steps
    * away: nearer, its scale's spread over the samples outweighs the span, and further, the span
    * crosses coarse steps that are not 171 fine steps at every corner.
    let slope = -1/settled_delay/(zero_code - code_now)
    if estimates = 0
      let first_span = abs(code_now - code_a)
      if first_span >= 30
        if first_span <= 200
          let slope = (1/settled_delay - 1/(first_delay*first_cycle))/(code_now - code_a)
        end
      end
    end
    if estimates > 0
      if abs(code_now - code_before) >= 4
        let slope = (1/settled_delay - 1/delay_before)/(code_now - code_before)
      end
    end
    let code_c = code_now + (1/(period + flip_error) - 1/settled_delay)/slope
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
    if coarse <> coarse_before
      let phase = 1
      let grown_at = -1
      let short_at = 256
      let apply = 1
      continue
    end
    if conclusive = 0
      if fine <> fine_before
        let apply = 1
      end
      continue
    end
    * a settled edge also carries a decision, which overrules a target on the wrong side of it
    let fine_target = fine
    let fine = fine_before
    let from_estimate = 1
  end

  if conclusive = 0
    if edge - first_full > 8
      let failed = 1
      let phase = 3
    end
    continue
  end

  * ARBITER DECISIONS
  if settled = 0
    if grow = 1
      if short_at - fine = 1
        continue
      end
    else
      if fine - grown_at = 1
        continue
      end
    end
  end
  let decisions = decisions + 1
  let decision_delay = history[edge-1]
  if settled_delay > 0
    let decision_delay = settled_delay
  end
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
  * at the code just decided and the taps are measured on its settled edge.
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
  let fine_before = fine
  if grow = 1
    let fine = fine + 1
  else
    let fine = fine - 1
  end
  if from_estimate = 1
    if grow = 1
      if fine_target > fine
        let fine = fine_target
      end
    else
      if fine_target < fine
        let fine = fine_target
      end
    end
    if fine >= short_at
      let fine = short_at - 1
    end
    if fine <= grown_at
      let fine = grown_at + 1
    end
  end
  if fine < 0
    let failed = 1
    let phase = 3
    continue
  end
  if fine > 255
    let failed = 1
    let phase = 3
    continue
  end
  let apply = 1
end

if failed = 1
  echo "no lock: the decisions did not flip within the fine range or the decision count"
  let points = length(time)
  echo "time points $&points"
  shell python3 -m telsil.cputime
  quit
end

* LOCKED TAPS
* the settled edge at the lock code
let end_time = now
let launch = first_launch + measure_edge*period
meas tran start when v(tap0)=$&half rise=1 td=$&launch
let tap_offset_ps = vector(11)*0
foreach k 1 2 3 4 5 6 7 8 9 10
  let window = start + $k*2n - 1n
  meas tran tap_edge when v(tap$k)=$&half rise=1 td=$&window
  let tap_offset_ps[$k] = (tap_edge - start - $k*2n)*1e12
end

* STAGES
let stage = 1
while stage <= 10
  let stage_ps = 2000 + tap_offset_ps[stage] - tap_offset_ps[stage-1]
  echo "stage $&stage delay $&stage_ps ps"
  let stage = stage + 1
end

* systematic spread, taken about the line from tap 0 to tap 10 so the lock's own error stays out
let tap_line_ps = tap_offset_ps - tap_offset_ps[10]*vector(11)/10
let tap_spread_ps = vecmax(tap_line_ps) - vecmin(tap_line_ps)
let tap5_line_ps = tap_line_ps[5]

* OTHER CODE OF THE PAIR
* The bang-bang loop dithers between the two codes, so the worst tap is taken at both. Tap 10
* moves by the step between the two settled decision edges, and every other tap by its share of
* that step, since a fine step scales every stage's current alike.
let tap10_pair_change_ps = (short_delay - grown_delay)*1e12
if short_at = lock_fine
  let tap10_pair_change_ps = (grown_delay - short_delay)*1e12
end
let other_offset_ps = tap_offset_ps + tap10_pair_change_ps*vector(11)/10
let tap10_early_error_ps = (grown_delay - period)*1e12
let tap10_late_error_ps = (short_delay - period)*1e12
let tap_error_ps = vecmax(abs(tap_offset_ps))
if vecmax(abs(other_offset_ps)) > tap_error_ps
  let tap_error_ps = vecmax(abs(other_offset_ps))
end
let tap10_error_ps = tap_offset_ps[10]
let tap5_error_ps = tap_offset_ps[5]
let window_start = end_time - period
meas tran line_current avg i(vline) from=$&window_start to=$&end_time
let dll_power_mw = -line_current*supply*1e3
let dll_coarse = coarse
let dll_fine = lock_fine
let dll_decisions = decisions
* tap 10 moves this much for the fine step at the lock, settled on the two decision edges
let dll_lsb_ps = (short_delay - grown_delay)*1e12
let dll_lock_ns = end_time*1e9

* SUPPLY STEP
* Every supply and code level steps up by supply_step at the lock code, and tap 10 is read on the
* two full edges after it, extrapolated as the settling above. The step runs at the corners only,
* since no row with mismatch samples reads it.
let mismatch_sample = v(mismatch)[length(v(mismatch))-1]
if mismatch_sample < 0.5
  let supply_step = 10m
  let stepped = supply + supply_step
  alter vdd dc = $&stepped
  alter vline dc = $&stepped
  alter vbias_en dc = $&stepped
  let rest = coarse*256 + lock_fine
  let bit_weight = 2048
  foreach bit 11 10 9 8 7 6 5 4 3 2 1 0
    let level = 0
    if rest >= bit_weight
      let level = stepped
      let rest = rest - bit_weight
    end
    alter vcode$bit dc = $&level
    let bit_weight = bit_weight/2
  end
  let stepped_half = stepped/2
  let until = first_launch + (measure_edge + 4)*period + tap0_delay + 1n
  delete all
  stop when time > $&until
  resume
  let stepped_delays = vector(2)*0
  foreach k 0 1
    let launch = first_launch + (measure_edge + 2 + $k)*period
    meas tran stepped_start when v(tap0)=$&stepped_half rise=1 td=$&launch
    let window = stepped_start + 10n
    meas tran stepped_end when v(tap10)=$&stepped_half rise=1 td=$&window
    let stepped_delays[$k] = stepped_end - stepped_start
  end
  let ratio = default_ratio
  if learned_ratio > 0
    let ratio = learned_ratio
  end
  let stepped_settled = stepped_delays[1] + (stepped_delays[1] - stepped_delays[0])*ratio/(1 - ratio)
  foreach k 1 2
    let index = $k - 1
    let moved_ps = (stepped_delays[index] - history[measure_edge])*1e12
    echo "full edge $k after the supply step: tap 10 moved $&moved_ps ps"
  end
  let tap10_supply_ps_mv = (stepped_settled - history[measure_edge])*1e12/(supply_step*1e3)
end
print tap_offset_ps
print tap_spread_ps
print tap_error_ps
print tap5_error_ps
print tap5_line_ps
print tap10_error_ps
print tap10_early_error_ps
print tap10_late_error_ps
print dll_coarse
print dll_fine
print dll_decisions
print dll_lsb_ps
print dll_lock_ns
print dll_power_mw
if mismatch_sample < 0.5
  print tap10_supply_ps_mv
end
let points = length(time)
echo "time points $&points"
shell python3 -m telsil.cputime
.endc
.end
