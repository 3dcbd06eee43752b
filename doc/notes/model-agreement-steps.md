# Model agreement on the two steps

model_agreement compares the model with the transistors on two steps well above a TDC LSB: a reference step of 160 ps on the oscillator side closed by the controller with injection off, and the injection's step from 100 ps late in the transistor run. The model replays each with the recorded TDC values (doc/loop.md, Model agreement). Each attempt below is one run of the loop bench on the schematic, with the model fitted at the same corner.

| Attempt | Run | Change | Off-mode step | Injection step | Decay area |
|---|---|---|---|---|---|
| 1 | sign-off run of 33233fd, tt, ss, ff | the old comparison, 20 ps steps under injection | | | |
| 2 | loop bench at tt on a9100b8 | the two steps, injection on from the first edge | 48.5% | 40.1% | 31.8% |
| 3 | sign-off run of 5622963, tt | injection switched on by the controller at the third edge, the off-mode replay at its own ring frequency | 18.43% | 22.81% | 69.77% |
| 3 | same run, ss | as above | 88.89% | 27.89% | 21.02% |
| 3 | same run, ff | as above | 39.52% | 6.79% | 10.67% |

Attempt 1 gave 113.3, 95.5 and 173.6% at tt, ss and ff, from the start placement and the lock point rather than loop dynamics, as the review of the calibrated loop found.

## Off-mode step at tt, attempt 2

The transistor ring and the model took the same codes, yet the transistor ring moved 21 and 12 ps early over the two cycles after the step, where the model moved 8 ps early and 4 ps late, and a later cycle at fine 63 moved 18 ps early against the model's 5 ps late. From the divider's steps at each code, the transistor ring ran about 1.05 MHz fast at fine 62, 0.6 to 0.9 MHz fast at 63 and 0.7 to 0.9 MHz slow at 64, so the step from 63 to 64, where all seven bits of the binary fine bank switch, is about 1.6 MHz, against 0.63 MHz a code on average between codes 32 and 96. The model's DCO is linear in the fine code, so it cannot follow the bank's carry, and the band search puts the lock near fine 64 at every corner. The lead-in also ran about 3 ps a cycle early, since the step run's ring at the start run's code for 1.000 GHz is not quite at 1.000 GHz, and the replay then took the start run's code as its own. Attempt 3 takes the replay's code for 1.000 GHz from the ring over the step run's own lead-in.

The carry itself is a property of the DCO's fine bank, and the model would follow it with a weight for each fine bit, measured at the lock code. Neither is done yet.

## Injection step at tt, attempt 2

With injection on from the first reference edge, the transistor run went 102.2, 93.5, -70.6, -25.6 and -27.6 ps, and the model 100.0, 62.1, -19.2, -22.1 and -28.2 ps. The transistor ring hardly moved over the first cycle and overshot its lock point by 43 ps in the second, while the delay line ran its first cycles from the operating point. Attempt 3 lets the controller switch injection on at the third edge, as the settling run does, with its window opened to take the 100 ps, so the step starts on a line that has run two cycles.

## Attempt 3

At tt the off-mode step now agrees within 18.4%, once the replay runs at the step run's own ring frequency (code 62.992 for 1.000 GHz over the lead-in, against 62.633 from the start run). At ss the transistor ring drifted early through the whole record, from -211.6 to -310.3 ps, while the model under the same codes came back from -207.2 to -171.1 ps, so the transistor ring did not follow the integrator's rise from fine 71 to 73 as a linear bank would. At ff the transistor ring came back more slowly than the model, to -127 ps against -51 ps.

The injection step at tt went 77.5, 31.7, 3.9 and 4.3 ps on transistors and 85.6, 57.2, 14.8 and 13.2 ps in the model. The cycle's two pulses removed 63% of the transistor ring's offset, about 0.39 a pulse as the pull table's early side gives, and 39% of the model's, so the decay's area after the first cycle was 45.6 ps in the model against 27.0 ps (model_decay 69.8%). This is the weak side of a pull table read at the live offset, which the held form would mend (doc/notes/model-pull-hold.md). At ff, with early and late betas of 0.39 and 0.35, the two agree within 6.8% and the areas within 10.7%.

Every figure in this note comes from the schematic and the model fitted to it, in the runs it names.

## Attempt 4: the fine bank without floating nodes

The ss miss of attempt 3 came from the DCO, not the model. Read cycle by cycle, the step run's ring at ss ran 0.15 MHz slow of the DCO's static frequency at its code in the first cycle and 1.92 MHz fast in the thirteenth, and at tt the ring crept up by about 0.6 MHz over the cycles after each code change. The fine bank's loads had floating channel nodes when their bit was 0, and the ring's swing pumped them over hundreds of nanoseconds (doc/notes/dco-fine-memory.md). The bank now holds those nodes, with a unit switch and pull-up for each load, so the ring follows the code at once, and at tt the static steps from code 62 to 65 lie within 0.03 MHz of the mean fine gain of 0.815 MHz a code.

In the sign-off run of .ci/run on a clean clone of b2c9f52 (schematic against the model fitted at each corner), model_error_pct was 12.08% at tt, 25.61% at ss and 7.41% at ff:

| Corner | Off-mode step | Injection step | Decay area |
|---|---|---|---|
| tt | 8.69% | 12.08% | 33.25% |
| ss | 25.61% | 14.64% | 5.83% |
| ff | 7.41% | 5.75% | 12.73% |

At ss the transistor ring now comes back after the step instead of drifting away, from -181.2 to -93.9 ps over the ten measured cycles, but more slowly than the model under the same codes, which reached -36.8 ps. At tt the decay area is still 33% over the model's, since the model's pull after the injection's first cycle is weaker than the transistor switch's (model_pull_hold).
