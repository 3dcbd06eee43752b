arbiter decision point against input skew

vdd vdd 0 {vdd}

* INPUTS
* b rises at 1 ns, a is moved by the control loop, 80 ps edges behind 200 ohm
va a_drive 0 pulse(0 {vdd} 1n 80p 80p 2n 10n)
vb b_drive 0 pulse(0 {vdd} 1n 80p 80p 2n 10n)
ra a_drive a 200
rb b_drive b 200

xearly vdd 0 a b early delay_line_arbiter
* data input of the early flip-flop
cearly early 0 3f

.option method=trap

.control
op
set op_plot = $curplot
setplot const
let supply = {$op_plot}.v(vdd)
destroy $op_plot
let flip_ps = 1000
let previous = -1
let skew_ps = -40
while skew_ps <= 40
  let start = 1n + skew_ps*1p
  alter @va[pulse] = [ 0 $&supply $&start 80p 80p 2n 10n ]
  tran 2p 2.5n
  set tran_plot = $curplot
  meas tran level find v(early) at=2.4n
  setplot const
  let level = {$tran_plot}.level
  destroy $tran_plot
  let decision = 0
  if level > supply/2
    let decision = 1
  end
  echo "skew $&skew_ps ps early $&decision"
  if previous = 1
    if decision = 0
      let flip_ps = skew_ps - 1
    end
  end
  let previous = decision
  let skew_ps = skew_ps + 2
end
let early_flip_ps = flip_ps
print early_flip_ps
.endc
.end
