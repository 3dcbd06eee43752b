# A resized line that moved tap 0

We built and measured a delay line that meets its matching and spread budgets, and kept it out of the product because it moves tap 0 about 530 ps later after the reference. Its changes were these:

- Stage 0 and the dummy half stage with its load run on replica gate lines, each a fifth of the main mirror and diode, with gate capacitors that bring each replica line to the main line's capacitance. Mid 0 gets a buffer like every other mid.
- The switches are W=16 and 4 um and the tap and mid buffer inputs W=8 and 4 um, all at L=0.5 um, and the MIM loads are gone.
- The starve devices and the DAC chain are 1.6 times as wide, and the gate-line diodes 0.7 times their former strength against the starve devices.

## What it met

From one 20-sample signoff sim run of the dll bench at tt and single runs at the other conditions (schematic):

| Figure | Sign-off run of b2c9f52 | Resized line |
|---|---|---|
| tap spread about the tap 0 to tap 10 line, tt / ss / ff / ss -40 C / ff 125 C 1.71 V | 26.1 / 18.6 / 30.0 / 20.7 / 32.1 ps | 1.72 / 3.14 / 1.75 / 1.32 / 3.10 ps |
| tap 5 error, standard deviation over 20 samples | 26.1 ps | 10.0 ps |
| tap 5 about the line, standard deviation | 25.9 ps | 8.6 ps, against 9.3 ps from the device sensitivities |
| worst tap over the samples | 76.8 ps, 6 of 20 over 50 ps | 25.5 ps, none over |
| line power | 1.19 to 1.74 mW | 2.03 to 2.18 mW |
| gate-line time constant at ss | 14.5 ns | 8.7 ns |
| tap 10 supply sensitivity, tt / ss / ff / ss -40 C / ff 125 C | | -9.5 / -13.3 / -6.7 / -18.3 / -10.7 ps/mV |

The second-half pfet switch was still about three quarters of a stage's variance, at 5.7 ps rms a stage.

## Why it is not in the product

In the loop bench's path runs, tap 0 came 2,321 ps after the reference at tt and 2,299 ps at ff, against 1,794 and 1,766 ps in the sign-off run of b2c9f52. In scratch runs of the loop bench's delay-line deck at tt (coarse 13, fine 110), twice the replica lines' strength moved it by 13 ps, the dummies back on the main lines by 2 ps, and input inverters four times as wide by 110 ps, so stage 0 itself runs slow with its new loads. Every injection window moves with tap 0, so the trim's main zero moved by about half a ring period at every corner: the path runs chose trim 61, 178 and 199 at tt, ss and ff against 139, 122 and 112 before. From mid-scale the calibration then settles on the pull's weak second zero at tt and ff (calibration_second_zero on signoff/pending). The model's calibration in the loop bench ended at 117 and 93 there, against 61 and 199 from the path runs, and at 177 against 178 at ss. The transistor runs would then have locked about 380 ps from the zero-pull point, so we stopped them.

The same runs showed that at ff a coarse step of this line is about 176 fine codes instead of 171, so the delay-line search in telsil/characterize.py took a code across a coarse boundary without a run and left tap 10 at 19.92 ns. The search now runs any code that does not share its coarse code with the last two, and its decks run 28 ns past the settled edge, since its second code at ff was 24 ns long.

The line goes back in once stage 0 keeps tap 0 where it was, or once the calibration rejects a zero whose pull is weak.

## Supply

Tap 10 gets shorter as the supply rises, so the starve current grows faster than the swing it covers. A stage's falling half runs from the supply down to where the next pfet switch opens, a fixed gate drive below the supply, so a starve current made to track the supply would make the line more sensitive, not less. On the resized line at tt the line's own supply gave -7.4 ps/mV and the bias about 2 more, and mirrors lengthened to L=1 um reached only -6.8 ps/mV. A current that falls about 0.05% a millivolt, or a regulated supply for the line, is needed. The dll bench keeps its supply step (tap10_supply_ps_mv), which prints the figure of the line in the product.

Every figure in this note comes from simulations of the schematic.
