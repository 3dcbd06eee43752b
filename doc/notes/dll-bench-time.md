# The dll bench locks from an estimate and reads only settled edges

The first dll bench walked coarse up from zero and searched fine with one decision every second reference cycle, about 40 cycles in all. Its runs took 4 CPU minutes at tt on a quiet machine and 5.2 to 13 with eight runs side by side, against 1.5 in the plan, and it took decisions on edges that the gate lines had not yet settled for.

The bench now works in three steps:
1. The operating point is taken at coarse 13, fine 89, near the tt lock. The delay of the first edge, scaled by the measured ratio of a settled edge to the first one (1.013 at tt), gives a first code from a line current taken as linear in the code.
2. The code is corrected from settled edges by a secant on the reciprocal of the tap 10 delay, until the correction is three fine steps or less. An edge counts as settled once its tap 10 delay is within 3 ps of the edge before it. Three edges in a row may instead be extrapolated as a geometric series when their ratio lies between 0 and 0.6.
3. The arbiter decides, one fine step at a time, on settled edges only, until two neighbouring codes give opposite decisions. The lock code is the higher code that still reads early, and the taps are measured on its settled edge and the one after it.

Each step is read 6.5 ns after a reference edge (10.5 ns while the estimate is still coarse), and the code changes at once. The bench prints tap 10 for every edge after the last code step, so the settling is visible in the log. It keeps the 50 ps maximum step, since the last change we measured (100 ps) moved single taps by up to 26 ps.

A code step of several fine bits still kicks the next full edge by about 20 ps (a carry from 88 to 87 at tt), so most steps need two full edges before they count as settled. We chose the 3 ps limit over a fixed wait so that a one-step move costs two edges and a large first correction costs as many as it needs.

| Condition | Simulated time | CPU minutes (bench_cpu_min) |
|---|---|---|
| tt | 267 ns | 2.5 |
| ss | 467 ns | 4.2 |
| ff | 327 ns | 5.0 |
| ss -40 C 1.71 V | 587 ns | 5.4 |
| ff 125 C 1.71 V | 427 ns | 3.9 |
| tt mismatch samples | | 2.6 to 3.7 |

The tt run takes 2.5 CPU minutes against 1.5 in the plan. The slow and fast conditions start further from their lock, and ff costs about 60% more CPU a nanosecond than tt because its faster edges take more time points.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), in single runs of the bench at the condition named, with one other run beside it.
