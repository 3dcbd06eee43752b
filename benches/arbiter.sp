arbiter decision points against input skew

vdd vdd 0 {vdd}

* INPUTS
* b rises every 2 ns from 1 ns. a runs 2 ps a period faster, so the skew a - b starts at +40 ps
* and falls by 2 ps each trial. 80 ps edges behind 200 ohm for each arbiter.
va a_drive 0 pulse(0 {vdd} 1.04n 80p 80p 0.8n 1.998n)
vb b_drive 0 pulse(0 {vdd} 1n 80p 80p 0.8n 2n)
ra_early a_drive a_early 200
rb_early b_drive b_early 200
ra_lead a_drive a_lead 200
rb_lead b_drive b_lead 200

* ARBITERS
xearly vdd 0 a_early b_early early delay_line_arbiter
xlead vdd 0 a_lead b_lead lead pfd_tdc_arbiter
* data input of the early flip-flop
cearly early 0 3f
* data input of the lead flip-flop
clead lead 0 2f

* PARENT CELLS
* Idle, with every input low. The arbiters are inner subcircuits, and signoff brings in the
* netlist of a cell only when the deck instances that cell at its top level.
xline vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ line_tap0 line_tap1 line_tap2 line_tap3 line_tap4 line_tap5 line_tap6 line_tap7 line_tap8 line_tap9 line_tap10
+ line_mid1 line_mid2 line_mid3 line_mid4 line_mid5 line_mid6 line_mid7 line_mid8 line_mid9 line_mid10 line_mid11
+ line_early line_guard delay_line
xdetector vdd 0 0 0 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 detector_lead pfd_tdc

.option method=trap
* the idle parents are most of the matrix, which KLU solves faster
.options klu

.control
* lower priority, the braces keep PPID from ngspice for sh
shell renice -n 10 -p ${PPID}
tran 2p 84n 0 10p
let supply = v(vdd)[length(v(vdd))-1]
let early_flip = 1000
let lead_flip = 1000
let early_previous = -1
let lead_previous = -1
let trial = 0
while trial < 41
  let skew_ps = 40 - 2*trial
  * read 0.7 ns after b, once the latch has settled and before the inputs fall
  let read_time = 1n + trial*2n + 0.7n
  meas tran early_level find v(early) at=$&read_time
  meas tran lead_level find v(lead) at=$&read_time
  let early_decision = 0
  if early_level > supply/2
    let early_decision = 1
  end
  let lead_decision = 0
  if lead_level > supply/2
    let lead_decision = 1
  end
  echo "skew $&skew_ps ps early $&early_decision lead $&lead_decision"

  * the flip lies midway between the last 0 and the first 1
  if early_previous = 0
    if early_decision = 1
      let early_flip = skew_ps + 1
    end
  end
  if lead_previous = 0
    if lead_decision = 1
      let lead_flip = skew_ps + 1
    end
  end
  let early_previous = early_decision
  let lead_previous = lead_decision
  let trial = trial + 1
end
let early_flip_ps = early_flip
let lead_flip_ps = lead_flip
print early_flip_ps
print lead_flip_ps
shell python3 -m telsil.cputime
.endc
.end
