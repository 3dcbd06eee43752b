# Attempts of the two-run loop bench

Each attempt is one run of the loop bench on the schematic, with the settling run's DCO and dividers taken from the model fitted at the same corner.

| Attempt | Corner | Change | Settling run | Transistor run |
|---|---|---|---|---|
| 1 | tt | first two-run bench, trim from the model fitted to path runs with every window firing | not run (operating point failed, see model-dco-operating-point) | codes low at the operating point; the ring left capture and drifted to 642 ps off in twelve cycles (loop-code-lines-at-op, loop-ring-in-core) |
| 2 | tt | excess phase held by .ic, codes held at their presets through the operating point | 96 ps in the last ten of 25 cycles, captured 85 to 96 ps early | not run |
| 3 | tt | path runs with the controller's chaotic patterns at trims 96 and 160, ring run before the transistor run, repaired delay line and stronger injection device | 44.8 ps in the last ten of 25 cycles, start 295 ps | see doc/loop.md |
| 3 | ss | as attempt 3 | 95.5 ps in the last ten of 25 cycles, start 395.5 ps; injection came on in cycle 16 and the last six cycles stayed within 14.5 ps | see doc/loop.md |
| 4 | tt | bias held through the ring's start, ring run of three cycles (first left out) before the model's fit and calibration, the ring run's divider delay in the model, injection switched on by the controller on the third edge, lead-in of four cycles, steps putting the divider either side of the PFD's zero, 30 settling cycles at ss | 47.4 ps, start 298.8 ps | phase_error_ps 121.3: the run began 97 ps late and the ring moved 172 ps in its first cycle, so injection was still pulling it in at the first step; inj_error_ps 29.0 (common -13.8); correction_errors 0 (2 late, 8 early) |
| 4 | ss | as attempt 4 | 7.8 ps over the last ten of 30 cycles, start 397.1 ps | phase_error_ps 42.4, inj_error_ps 15.2 (common -8.1), correction_errors 0 (1 late, 8 early); model_error_pct 89.6 |
| 5 | tt | divider released a reference period later in the whole-core runs, the ring run with the loop's gains off and its last two cycles injecting to time the whole core's pulses against the path runs (core_path_shift_ps -9.5, from 2 pulses) | 36.0 ps, start 296.8 ps | phase_error_ps 37.4, inj_error_ps 15.4 (common +0.1), correction_errors 0 (1 late, 2 early); model_error_pct 447.7 |
| 5 | ss | as attempt 5 (core_path_shift_ps -12.7, from 2 pulses) | 11.5 ps, start 398.9 ps | phase_error_ps 132.2: the first cycle moved 81 ps, so the ring was 85 ps early at the first step; inj_error_ps 15.1 (common -8.1), correction_errors 0 (1 late, 9 early); model_error_pct 504.1 |

Attempts 4 and 5 follow doc/notes/loop-core-start.md. In both, the first cycle of every whole-core run fired windows 1 to 5 before the controller switched injection on: the operating point left all ten of the phase selector's retimed mask bits high, and they hold until the first retime at the end of window 5. Those five pulses pulled the transistor ring by 80 to 170 ps in its first cycle and spoiled the ring run's first frequency cycle. The bench now clears the retimed bits at the operating point (selector_cleared in benches/loop.py); the sign-off run of the landing is the first run with it. Attempt 5 at ff had not finished its transistor run when that run was started.

In attempt 2 the pulses sat within 20 ps of the ring's zero-pull point, so the 85 ps came from the trim, whose path delays came from a train of every window (loop-pulse-pattern). In attempt 3 at ss the PI loop alone needed 16 cycles to bring 400 ps within the injection window, so 25 cycles are too few there; a longer run or acquire's raised gains in the settling run are the next step.

Attempt 4 ran from the working tree before commit f578f85, and attempt 5 from the tree of that commit. Its model_error_pct came from a replay whose model started 32 ps off the transistor run's first divider edge, which commit d601e10 corrects.

Every figure in this note comes from simulations of the schematic and of the model fitted to it, in the runs it names.
