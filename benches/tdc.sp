PFD and TDC transfer against skew

.param skew=0
.param skewfirst=0
.param tedge=80p
vdd vdd 0 {vdd}

* REFERENCE AND DIVIDER
* A short first cycle at skewfirst leaves an opposite code in the samplers. The
* measured cycle starts at 11 ns with div late by skew, and the next reference
* edge would come at 31 ns. Both inputs have 80 ps edges behind 300 ohm.
* The first cycle waits 3 ns for the PFD flops to clear after power-up, which at
* ff otherwise swallows the first reference edge and leaves down set.
vref refsrc 0 pwl(0 0 3n 0 {3n+tedge} {vdd} 7n {vdd} {7n+tedge} 0 11n 0 {11n+tedge} {vdd} 21n {vdd} {21n+tedge} 0)
rref refsrc ref 300
vdiv divsrc 0 pwl(0 0 {3n+skewfirst} 0 {3n+skewfirst+tedge} {vdd} {7n+skewfirst} {vdd} {7n+skewfirst+tedge} 0 {11n+skew} 0 {11n+skew+tedge} {vdd} {21n+skew} {vdd} {21n+skew+tedge} 0)
rdiv divsrc div 300

xtdc vdd 0 ref div therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 lead pfd_tdc

* LOADS
* logic register D pins and wire
ct7 therm7 0 3f
ct6 therm6 0 3f
ct5 therm5 0 3f
ct4 therm4 0 3f
ct3 therm3 0 3f
ct2 therm2 0 3f
ct1 therm1 0 3f
ct0 therm0 0 3f
clead lead 0 3f

.option method=trap
.control
* skew = t(div) - t(ref), from -320 ps to +320 ps in 20 ps steps
let npoints = 33
let skews = vector(npoints) * 20e-12 - 320e-12
let codes = vector(npoints) * 0
let leads = vector(npoints) * 0
let seen = vector(9) * 0
let bubbles = 0
let code_settle_ns = 0
let tdc_power_uw = 0
let vsupply = 0
let i = 0

* SWEEP
while i lt npoints
  let s = skews[i]
  let sfirst = -320e-12 - s
  if s lt 0
    let sfirst = 320e-12 - s
  end
  alterparam skew = $&s
  alterparam skewfirst = $&sfirst
  reset
  tran 20p 31n

  let n = length(time) - 1
  let vsupply = v(vdd)[n]
  let vhalf = vsupply / 2
  let b7 = v(therm7)[n] gt vhalf
  let b6 = v(therm6)[n] gt vhalf
  let b5 = v(therm5)[n] gt vhalf
  let b4 = v(therm4)[n] gt vhalf
  let b3 = v(therm3)[n] gt vhalf
  let b2 = v(therm2)[n] gt vhalf
  let b1 = v(therm1)[n] gt vhalf
  let b0 = v(therm0)[n] gt vhalf
  let code = b0 + b1 + b2 + b3 + b4 + b5 + b6 + b7
  let codes[i] = code
  let leads[i] = v(lead)[n] gt vhalf
  let seen[code] = 1
  let bubbles = bubbles + (b1 gt b0) + (b2 gt b1) + (b3 gt b2) + (b4 gt b3) + (b5 gt b4) + (b6 gt b5) + (b7 gt b6)

  * settling: last time each output was on the far side of mid-supply from its final value
  let tlater = 11.04e-9
  if s gt 0
    let tlater = 11.04e-9 + s
  end
  let tlast = 0
  foreach node therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 lead
    let away = abs(v($node) - v($node)[n]) gt vhalf
    let tnode = vecmax(away * time)
    if tnode gt tlast
      let tlast = tnode
    end
  end
  let settle = (tlast - tlater) * 1e9
  if settle gt code_settle_ns
    let code_settle_ns = settle
  end

  if i eq 21
    meas tran idd avg i(vdd) from=11n to=31n
    let tdc_power_uw = -idd * vsupply * 1e6
  end

  let decision = leads[i]
  echo "skew $&s code $&code lead $&decision"
  destroy all
  let i = i + 1
end

* TRANSFER FIGURES
* first skew on each side that reaches code 2 and the highest code, walking outward
* from zero; code 1 is left out because the offset and the PFD gates set its width
let center = 16
let rise2 = 0
let fall2 = 0
let risetop = 0
let falltop = 0
let codetop = 0
let tdc_monotonic = 1
if bubbles gt 0
  let tdc_monotonic = 0
end
let k = center + 1
while k lt npoints
  if codes[k] lt codes[k - 1]
    let tdc_monotonic = 0
  end
  if codes[k] ge 2
    if rise2 eq 0
      let rise2 = skews[k]
    end
  end
  let k = k + 1
end
let k = center - 1
while k ge 0
  if codes[k] lt codes[k + 1]
    let tdc_monotonic = 0
  end
  if codes[k] ge 2
    if fall2 eq 0
      let fall2 = skews[k]
    end
  end
  let k = k - 1
end
let codetop = codes[npoints - 1]
if codes[0] lt codetop
  let codetop = codes[0]
end
let k = center + 1
while k lt npoints
  if codes[k] ge codetop
    if risetop eq 0
      let risetop = skews[k]
    end
  end
  let k = k + 1
end
let k = center - 1
while k ge 0
  if codes[k] ge codetop
    if falltop eq 0
      let falltop = skews[k]
    end
  end
  let k = k - 1
end
let tdc_lsb_ps = ((risetop - rise2) + (fall2 - falltop)) / (2 * (codetop - 2)) * 1e12
let tdc_range_found = (rise2 ne 0) and (fall2 ne 0) and (codetop ge 5)
let tdc_codes = mean(seen) * 9

* LEAD THRESHOLD
* bisect between the sweep points on either side of zero
let low = skews[center - 1]
let high = skews[center + 1]
let lead_low = leads[center - 1]
let lead_high = leads[center + 1]
let lead_bracketed = lead_low ne lead_high
let j = 0
while j lt 6
  let s = (low + high) / 2
  alterparam skew = $&s
  alterparam skewfirst = 0
  reset
  tran 20p 14n
  let n = length(time) - 1
  let decided = v(lead)[n] gt (v(vdd)[n] / 2)
  if decided eq lead_high
    let high = s
  else
    let low = s
  end
  destroy all
  let j = j + 1
end
let lead_flip_ps = (low + high) / 2 * 1e12

* the LSB is printed only when code 2 and at least code 5 were seen on both sides
if tdc_range_found
  print tdc_lsb_ps
end
if lead_bracketed
  print lead_flip_ps
end
print tdc_codes tdc_monotonic code_settle_ns tdc_power_uw
shell python3 -m telsil.cputime
.endc

.end
