dll code step from fine 128 to 64 at a locked coarse code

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
* at coarse 13, fine 128, so the operating point is taken at the start code.
vcode11 code11 0 {vdd}
vcode10 code10 0 {vdd}
vcode9 code9 0 0
vcode8 code8 0 {vdd}
vcode7 code7 0 {vdd}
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
* The coarse code is chosen from the first edge so that the line runs near 20 ns at fine 128,
* then the line settles for six cycles and fine steps to 64 one nanosecond after a reference
* edge. Tap 10 is read on that edge and the six after it.
let period = 20n
let first_launch = 0.5n
let coarse_in_fine = 171
let zero_code = 3450
let first_cycle = 1.013
let coarse = 13
let fine = 128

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
let code_a = coarse*coarse_in_fine + fine
let code_b = zero_code - (zero_code - code_a)*first_delay*first_cycle/period
let coarse = floor((code_b - 128)/coarse_in_fine + 0.5)
if coarse < 0
  let coarse = 0
end
if coarse > 15
  let coarse = 15
end

* LEAD-IN AT FINE 128, THEN THE STEP
let step_edge = 7
foreach stage 1 2
  if $stage = 2
    let fine = 64
    let step_time = first_launch + step_edge*period + 1n
    delete all
    stop when time > $&step_time
    resume
  end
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
end
let last_edge = step_edge + 6
let end_time = first_launch + (last_edge + 1)*period + 6.5n
delete all
stop when time > $&end_time
resume

* TAP 10 ON EACH EDGE
let delays = vector(last_edge + 1)*0
let edge = step_edge - 1
while edge <= last_edge
  let launch = first_launch + edge*period
  meas tran edge_start when v(tap0)=$&half rise=1 td=$&launch
  let window = edge_start + 10n
  meas tran edge_end when v(tap10)=$&half rise=1 td=$&window
  let delays[$&edge] = edge_end - edge_start
  let edge = edge + 1
end
let final = delays[last_edge]
let before = delays[step_edge - 1]
let step_size_ps = (before - final)*1e12
let edge = step_edge
while edge <= last_edge
  let from_final_ps = (delays[edge] - final)*1e12
  let after_step = edge - step_edge
  echo "edge $&after_step after the step: tap 10 $&from_final_ps ps from its final value"
  let edge = edge + 1
end
let inflight_error_ps = (delays[step_edge] - final)*1e12
let first_full_error_ps = (delays[step_edge + 1] - final)*1e12
let second_full_error_ps = (delays[step_edge + 2] - final)*1e12
let third_full_error_ps = (delays[step_edge + 3] - final)*1e12
let last_change_ps = (delays[last_edge] - delays[last_edge - 1])*1e12
* time constant from the decay between the first and second full edges
let decay = (delays[step_edge + 1] - final)/(delays[step_edge + 2] - final)
let gate_tau_ns = -1
if decay > 1
  let gate_tau_ns = period/ln(decay)*1e9
end
let step_coarse = coarse
print step_coarse
print step_size_ps
print inflight_error_ps
print first_full_error_ps
print second_full_error_ps
print third_full_error_ps
print last_change_ps
print gate_tau_ns
shell python3 -m telsil.cputime
.endc
.end
