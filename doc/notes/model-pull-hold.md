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

## The sweep across the pulse, and two forms that remove it

We looked again at the live form on the isolated-pulse deck with the table fitted at tt in the sign-off run of b2c9f52 (tests/cases/pull_table_tt.txt). The offset that the DCO writes is not constant between pulses. It runs at one ps a ps through each period, so across a 120 ps pulse the table is read over 130 ps of offsets, and the shift applied so far moves it further. A Python integration of ds/dt = h(t)/width pull(centre + t + s) over the pulse reproduced the deck's shifts within 0.05 ps at all 19 measured points within 470 ps of the zero, and showed the live form missing the table by up to 12.4 ps there (10.5 and 13.4 ps on the ss and ff tables of that run). The isolated-pulse test on that table stays in tests/test_model_pull.py as a second expected failure.

Two forms gave a pulse centred on a measured point its measured shift.

- **A refitted table.** One period on a grid four times finer than the measured points, fitted by Gauss-Newton until the integrated shift at each measured point is within 1 ps, with pulses from eight offsets an interval and a light curvature penalty. It left the measured points within 0.1 ps and passed the isolated-pulse deck at tt within 1 ps for both Verilog-A models. The fitted table swings by up to 20 ps between the measured points where the measured one is within 1 ps of zero, since a pulse sweeping 130 ps cannot see a ripple of that period. Ties to the measured table and a band-limited form of six to eight harmonics left 3 to 7 ps of ripple there.
- **A hold in the deck.** The cosine and sine of the offset are tracked by two switches onto 1 pF while inj is idle and held from the moment inj leaves zero, and the table is read at the held offset plus the sweep to the pulse's centre. Unlike the held form in the Verilog-A, this deck passed the detector values between the two co-simulations (the calibration deck at the tt fit read -3 and -5 on its first cycles).

Replayed from the recorded TDC values of the injection step of the sign-off run of b2c9f52 (a scratch script around the loop bench's replay), the refitted table brought the chaotic gap and the decay error from 12.0% and 33.0% to 1.9% and 3.0% at tt and from 5.8% and 12.7% to 2.4% and 6.6% at ff, but from 14.6% and 5.8% to 39.8% and 43.9% at ss, where the transistor ring's divider offset moved only 2.6 ps beyond its drift over the first injecting cycle.

Neither form went in. With either, the model's calibration at the tt fit of that run ended at trim 193 or 195 against an ideal 139.6 (the model bench at tt on 10ce521 with the refitted table, and the calibration deck alone with the hold), and two of the eight cold starts of that model bench run did not lock. The trims walk up in 32-code steps past the stable zero to about 380 ps beyond it, where the measured table has a weak second stable zero (0.78 ps at +326 ps, -0.11 ps at +375 ps). The live form's read across 130 ps of offsets blurs that weak zero away. The calibration should reject a zero whose pull is that weak before the model is given its full pull, and we have not built that yet.

With the calibration's coarse step at 16 codes (doc/notes/rtl-calibration-step.md), the calibration deck at the same tt fit ends at trim 141 with the deck hold at 0.1 ohm, 143 at 10 ohm and 141 at 50 ohm (the lag of the tracking compensated), against 139 with the live form. The hold raises that deck's cost from 31 to 48 to 68 CPU seconds, so the model bench would cost about half as much again. We keep the live form until the hold is cheaper or the ss first injecting cycle is understood.
