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

Every simulated figure in this note comes from the schematic (no layout is drawn yet), in the runs named above.
