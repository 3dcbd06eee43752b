# Random tap error is set by the switches as much as by the starve devices

The 20-sample tt run of the dll bench gives these figures, against the 8 ps rms at mid-line that the line's budget allows:

| Figure | First cut | Now |
|---|---|---|
| tap 5 error, mean | 27.7 ps | -9.5 ps |
| tap 5 error, standard deviation | 23.4 ps | 26.2 ps |
| tap 10 error, standard deviation | | 11.4 ps |
| samples over 50 ps | 8 of 20 (worst 75.3 ps) | 6 of 20 (worst 75.5 ps, sample 3) |

The first-cut figures come from the 20 tt samples of the clean-clone sign-off run (ci-run-time note). With 20 samples a standard deviation is known to about 16%, so the new starve devices made no difference that the run can show.

The kit's threshold matching constants (3.36 mV um for nfet_01v8 and 5.86 mV um for pfet_01v8, per device) explain why. Each switch closes when the slow ramp from the stage before crosses its threshold, and that ramp moves about 0.75 mV/ps (0.9 V in 1.2 ns). The nfet switch (W=2 L=0.3) then gives about 6 ps a half stage and the pfet switch (W=4 L=0.3) about 7 ps. The starve devices now add about 2 ps (nfet) and 5 ps (pfet), against about 8 ps each in the first cut. A stage then carries about 11 ps, which is about 17 ps at tap 5 once tap 10 is held to tap 0. The tap buffers' first inverters (W=4/2 L=0.3, also on the slow ramp) add about 9 ps to each tap against tap 0. Tap 10 itself is not held exactly. The arbiter's offset and the fine step, which is 10 to 34 ps in these samples (dll-fine-step note), leave it with 11.4 ps of spread, and half of that reaches tap 5. The estimates are from the constants and were not simulated apart.

Reaching 8 ps needs the switches and buffer inputs at several times their area. Their gate capacitance is the load of the stage before, so the line current, and the gate-line current with it, would grow by about the same factor, to several times the line's 1.5 mW. The ramp cannot be made faster instead, because each half stage must take about 1 ns. A smaller fine step would take out the tap 10 part. Neither is built.

## Wide switches at L 0.5 um

A later reading found that one device sets most of the error. The second-half pfet switch conducts only once mid has fallen to 0.55 to 0.7 V, where mid decays slowly because the nfet starve device has left saturation, so at W=4 L=0.3 it gave about 12 ps of a 13 ps stage. Larger starve devices never touch it. The line now has these devices:

| Device | Before | Now |
|---|---|---|
| pfet switch | W=4 L=0.3 | W=16 L=0.5 |
| nfet switch | W=2 L=0.3 | W=4 L=0.5 |
| tap and mid buffer inputs | W=4 and 2, L=0.3 | W=8 and 4, L=0.5 |
| MIM load | 4 x 4 um | none |
| pfet starve | W=48 L=1 | W=76.8 L=1 |
| nfet starve | W=6 L=4.5 | W=9.6 L=4.5 |
| DAC, sum, copy and dump devices | | 1.6 times the width |
| gate-line diodes and their mirrors | 5 and 2.6 starve units | 3.5 and 1.8 starve units |

The larger switch and buffer gates replace the MIM load, and 1.6 times the current keeps the delay near 20 ns at the former lock codes (13/96 at tt against 13/102). With 1.65 times the current and gate-line diodes 1.3 times stronger, the line drew 3.1 mW at tt. With the diodes at their former strength it drew 2.55 mW at tt and 3.3 mW at ss -40 C (code 8/73), and a code step at ss settled with a time constant of 5.8 ns. Most of the power is the diodes' standing current. They now have 0.7 times their former strength relative to the starve devices, which gives 8.7 ns at ss (the gate-line settling note, section After the matching resize) for 2.07 mW at tt.

We took each device's sensitivity from scratch transients at the tt lock code (13/96). Each run offsets the gate of one device type by 5 mV in a different stage, and each stage's delay on the rising tap edge is compared with a run without offsets. The threshold spread uses the kit's matching constants as above (3.36 mV um for nfet_01v8 and 5.86 mV um for pfet_01v8).

| Device | Sensitivity | Threshold spread | Share of a stage |
|---|---|---|---|
| first half, nfet starve | 3.54 ps/mV | 0.51 mV | 1.81 ps |
| first half, nfet switch | 0.62 ps/mV | 2.38 mV | 1.47 ps |
| first half, pfet starve | 0.24 ps/mV | 0.67 mV | 0.16 ps |
| first half, pfet switch | under 0.02 ps/mV | 2.07 mV | 0 |
| second half, pfet switch | 2.42 ps/mV | 2.07 mV | 5.01 ps |
| second half, pfet starve | 2.16 ps/mV | 0.67 mV | 1.45 ps |
| second half, nfet starve | 0.62 ps/mV | 0.51 mV | 0.32 ps |
| second half, nfet switch | 0.16 ps/mV | 2.38 mV | 0.38 ps |
| tap buffer, nfet input | 0.72 ps/mV | 2.38 mV | 1.71 ps on its tap |
| tap buffer, pfet input | 0.16 ps/mV | 2.93 mV | 0.47 ps on its tap |

A stage then carries 5.7 ps rms against 13.2 ps before, and the second-half pfet switch is still three quarters of its variance. With tap 10 held to tap 0, tap 5 carries half the difference between the first five and the last five stages, which is 1.58 times a stage, and its buffer adds 1.22 times a buffer's 1.8 ps. The line alone then gives 9.3 ps rms at tap 5. Tap 10's own spread from the arbiter and the fine step adds half of itself on top.

The bench now also prints tap5_line_ps, tap 5's offset about the straight line from tap 0 to tap 10, which is the figure that the estimate describes. Its own row holds its standard deviation over the 20 samples to 11 ps. The 20-sample tt run of the dll bench after the resize gives:

| Figure | Sign-off run of b2c9f52 | Now |
|---|---|---|
| tap 5 about the line, standard deviation | 25.9 ps | 8.6 ps (estimate 9.3 ps) |
| tap 5 error, mean | -8.4 ps | -3.3 ps |
| tap 5 error, standard deviation | 26.1 ps | 10.0 ps |
| tap 10 error, standard deviation | 8.6 ps | 12.4 ps |
| worst tap, worst sample | 76.8 ps | 25.5 ps (sample 1) |
| samples over 50 ps | 6 of 20 | none |
| worst tap, mean plus three sigma | 88.6 ps | 30.8 ps |
| line power | 1.37 to 1.45 mW | 2.03 to 2.13 mW |

The figures come from one signoff sim run of the bench on commit 5d9e659. The column before is the clean-clone sign-off run of b2c9f52, whose deck did not print tap5_line_ps, so its row is taken from the printed tap offsets as tap 5 less half of tap 10.

Tap 10 now spreads more than before, since it lands a whole fine step to either side of the arbiter's flip depending on which code of the pair the search decides last (tap10_early_error_ps and tap10_late_error_ps), and half of that reaches tap 5. The worst tap figure takes the worse of the two codes.

Every simulated figure in this note comes from the schematic (no layout is drawn yet), in the runs named above.
