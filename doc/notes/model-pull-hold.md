# Pull read at the live offset

The model's DCO read the pull table at the ring's live offset, which the pulse itself was moving. A pulse that advances the ring also moves the offset it is read at, so the model gave less than the table on the side that pulls a late ring in, and its slope through the zero fell short of the table's. On a free-running model DCO with a made-up asymmetric table and isolated pulses, six pulses between -420 and +360 ps missed the table by 10 to 32 ps. Pulses centred near -480 and -400 ps stopped the run with "Timestep too small" on the pull node, since the live offset crossed the table's jump at half a period during the pulse.

OpenVAF compiles cross, timer, transition, idtmod and absdelay but gives wrong results with them, so the hold could not be an event. Both DCO models now carry a second integrator for the held phase. Between pulses it follows the excess phase. Over a pulse it runs back at f0 in step with the pulse height, so the offset it gives stays at the unpulled ring's offset at the half-height rise plus half the pulse width, which is the pulse centre. Its catch-up with the pulled ring waits until inj has fallen below 2% of its height. The pull is applied in step with the pulse height, whose integral is the width at half height, so the shift lands once.

The same deck then gave every pulse's shift within 0.05 ps of the table at all nine offsets, for dco_phase and for dco_divider at a ratio of one. tests/test_model_pull.py runs it.

## Withdrawn from the loop decks

With the held form in place, every run that closes the loop through the controller's wrapper lost the detector values between the two co-simulations. In the calibration deck at the default parameters the timing model's TDC resolved each reference edge (lead and therm toggled when put on an extra dac_bridge), but the controller read -1 on every cycle and no injection pulse came out, so the calibration walked the trim into its rail. The loop bench at ss and ff stopped there (the model's calibration ended at trim 255). The same deck with the DCO compiled from the earlier form, or with the earlier form plus the step rule that ends each step just past an output edge, read 17 on its third cycle and calibrated. Putting a dac_bridge on the detector nets also brought the values back, which points at the event exchange between the two d_cosim instances rather than at the DCO's equations, and we did not find the cause.

Both Verilog-A models therefore read the table at the live offset again, with the edge step rule kept. The test of isolated pulses stays in tests/test_model_pull.py as an expected failure, and the row stands on signoff/pending as model_pull_hold.

What we tried on the calibration deck at the default parameters, with the held form compiled on its own (each a run of about 20 s, reading the controller's TDC value on its first nine cycles):

- The held phase's tracking time of 1 ps raised to 50 ps, 300 ps and 2 ns: -1 on every cycle, so the stiff tracking term is not the cause.
- The held phase moved from an internal node to a port of the model with a node of the deck: -1 on every cycle, so the model's internal node count is not the cause either.
- A dac_bridge on ref_d, lead_d, mask_d0, early_d, guard_d or therm_d0 alone: -1 on every cycle. One dac_bridge on early_d and guard_d together, or on early_d, guard_d, lead_d, therm_d0 and ref_d: 17 from the third cycle, as with the earlier form.

In the failing runs the timing model's injection output never rises, so the ring is never pulled and the TDC rightly reads a divider within a few ps of the reference. The timing model's detectors do run, since early, guard, lead and therm toggle when observed. That the outcome turns on which unrelated digital nets carry an observer points at the event scheduling between the two co-simulations, not at the DCO.
