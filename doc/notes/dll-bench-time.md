# The dll bench locks from an estimate and reads only settled edges

The first dll bench walked coarse up from zero and searched fine with one decision every second reference cycle, about 40 cycles in all. Its runs took 4 CPU minutes at tt on a quiet machine and 5.2 to 13 with eight runs side by side, against 1.5 in the plan, and it took decisions on edges that the gate lines had not yet settled for.

The bench runs at a 20 ps maximum step and works in three steps:
1. The operating point is taken at coarse 13, fine 89, near the tt lock. The delay of the first edge, scaled by the ratio of a settled edge to the first one, gives a first code from a line current taken as linear in the code. The code changes just before tap 0 of the second edge, so that edge already runs at it.
2. The code is corrected from settled or extrapolated edges by a secant on the reciprocal of the tap 10 delay, until the correction is three fine steps or less. For the first correction the scaled first edge stands in for a settled code when it lies 30 to 200 fine steps away, and the line model gives the slope otherwise. The correction aims tap 10 at 5 ps early, where the arbiter flips (dll-tap-spread note).
3. The arbiter decides, one fine step at a time, until two neighbouring codes give opposite decisions. The taps are measured on the settled edge of the code decided last.

The starve gate lines follow a code step over several cycles, so an edge counts as settled only once the move of tap 10 still to come, taken as a geometric series of its last change, is under 1 ps. The ratio of the series is measured on three edges at one code wherever the first change exceeds 10 ps, and the largest measured ratio stands for the rest of the run. Until then it is 0.25, which makes the rule the former limit of 3 ps between edges. An estimate may use two edges at a code once a ratio has been measured. An edge still moving toward the side the arbiter put it on may move the code, since from the second edge on the lines settle without overshoot, but the search ends only on a settled edge.

The arbiter's latch is read 0.8 ns after tap 0 of the edge that closes its window, and the code changes then. The early flop samples the same latch at tap 1, 2 ns later, and the bench checks on the next edge that it took the same decision. The bench used to read the flop 6.5 ns after the reference edge, which left the first stages of the next edge at the old code, so each step cost an edge in flight before the first full one. The bench prints tap 10 for every edge of the search, so the settling is visible in the log.

## At a 50 ps maximum step

The bench first ran at a 50 ps maximum step, read the flop 6.5 ns after the reference edge (10.5 ns while the estimate was still coarse), counted an edge as settled within 3 ps of the one before it, and measured the taps on the decision edge and the one after it. Those runs gave:

| Condition | Simulated time | CPU minutes (bench_cpu_min) |
|---|---|---|
| tt | 267 ns | 2.5 |
| ss | 467 ns | 4.2 |
| ff | 327 ns | 5.0 |
| ss -40 C 1.71 V | 587 ns | 5.4 |
| ff 125 C 1.71 V | 427 ns | 3.9 |
| tt mismatch samples | | 2.6 to 3.7 |

The tt run took 2.5 CPU minutes against 1.5 in the plan. The slow and fast conditions start further from their lock, and ff costs about 60% more CPU a nanosecond than tt because its faster edges take more time points. These figures come from single runs of the bench at the condition named, with one other run beside it.

## At a 20 ps maximum step

The plan asks for a maximum step of at most 20 ps. The former search at 20 ps cost 1.5 to 2.3 times its CPU time at 50 ps (4.59 against 2.29 CPU minutes at tt, with 13,569 time points against 5,642, and 7.28 against 3.62 on tt sample 3), so the search was cut down as described above. We compared the two in single runs at each condition, each one ngspice process with two others of ours and several of other work beside it (load 7 to 16 on 8 cores). The 50 ps runs use the deck of commit 379643c, and the 20 ps runs the present one. The mismatch samples are those of the sign-off run, and the figures at 50 ps are the same as in the clean-clone sign-off run of 379643c.

| Condition | Simulated time (ns) | Time points | CPU minutes (bench_cpu_min) |
|---|---|---|---|
| tt | 267 / 123 | 5,642 / 6,271 | 2.29 / 2.30 |
| ss | 467 / 223 | 9,803 / 11,358 | 4.43 / 3.97 |
| ff | 327 / 243 | 7,339 / 12,515 | 4.65 / 5.18 |
| ss -40 C 1.71 V | 587 / 263 | 12,376 / 13,530 | 5.64 / 4.35 |
| ff 125 C 1.71 V | 427 / 263 | 8,953 / 13,380 | 3.97 / 4.40 |
| tt sample 1 | 407 / 163 | 8,571 / 8,300 | 3.59 / 2.85 |
| tt sample 2 | 287 / 203 | 6,041 / 10,330 | 2.54 / 3.46 |
| tt sample 3 | 367 / 203 | 7,714 / 10,335 | 3.62 / 3.59 |
| tt sample 4 | 347 / 203 | 7,330 / 10,350 | 3.43 / 3.69 |
| tt sample 6 | 327 / 203 | 6,879 / 10,330 | 3.17 / 3.61 |
| tt sample 10 | 267 / 223 | 5,615 / 11,360 | 2.61 / 3.76 |
| tt sample 14 | 427 / 183 | 8,998 / 9,333 | 4.16 / 3.23 |
| tt sample 16 | 267 / 163 | 5,613 / 8,301 | 2.66 / 3.08 |

Each cell gives the 50 ps run first. The CPU minutes at 50 ps for samples 4, 6, 10, 14 and 16 come from the sign-off run of 379643c, with eight runs side by side, and the others from our own runs. A time point at 20 ps costs 19 to 25 ms of CPU against 24 to 38 ms at 50 ps, since each step needs fewer iterations, so a run breaks even at about 1.1 to 1.2 times the time points at tt and 1.5 times at ff. Over the eight runs with our own runs before, the CPU time is 30.1 minutes against 30.7, about the same, but single runs range from 23% less (ss -40 C 1.71 V) to 36% more (sample 2). Over all thirteen the time points grow by 35%, and by 39% on the eight samples, so a sign-off run, with its 20 samples, would cost about a tenth more than before. The samples that locked fastest at 50 ps (267 ns) gain least, and sample 10 doubles its time points, since its first step is a carry that settles over four edges. Runs cost more where the search needs a third code, as at ff and on sample 2, where a carry kicks the first full edge (below), and at ff 125 C 1.71 V, where the line is far from linear in the code and the search takes three estimates. The budget of 1.5 CPU minutes a run is still missed at every condition.

| Condition | Lock (coarse/fine) | tap_error_ps | tap5_error_ps | tap10_error_ps | dll_lsb_ps | dll_power_mw | dll_decisions |
|---|---|---|---|---|---|---|---|
| tt | 13/102, 13/102 | 20.9, 23.6 | -6.9, -4.5 | -12.5, -11.5 | 14.9, 16.9 | 1.401, 1.401 | 2, 2 |
| ss | 12/169, 12/170 | 20.85, 19.8 | -8.05, -5.3 | -10.05, -6.0 | 7.2, 9.7 | 1.545, 1.542 | 3, 2 |
| ff | 13/145, 13/143 | 26.45, 31.1 | 16.3, -7.8 | 19.95, -20.8 | 22.7, 19.6 | 1.354, 1.357 | 2, 3 |
| ss -40 C 1.71 V | 8/71, 8/73 | 13.8, 12.3 | -0.75, 2.2 | -7.0, 0.8 | 4.4, 4.9 | 1.738, 1.736 | 4, 2 |
| ff 125 C 1.71 V | 15/148, 15/148 | 40.95, 39.4 | -11.0, -10.9 | -20.75, -20.6 | 35.8, 34.4 | 1.195, 1.191 | 2, 2 |
| tt sample 1 | 13/158, 13/158 | 64.1, 63.0 | -48.8, -46.4 | -23.55, -19.0 | 22.0, 20.1 | 1.423, 1.424 | 3, 2 |
| tt sample 2 | 13/119, 13/119 | 45.65, 42.1 | -33.6, -26.0 | -28.75, -20.8 | 30.4, 25.2 | 1.419, 1.418 | 2, 2 |
| tt sample 3 | 13/84, 13/84 | 75.5, 73.9 | -37.6, -39.2 | -20.35, -19.1 | 11.5, 15.6 | 1.395, 1.393 | 3, 3 |
| tt sample 4 | 12/166, 12/167 | 49.0, 46.1 | -18.0, -8.7 | -2.75, 13.7 | 18.0, 15.2 | 1.382, 1.376 | 2, 3 |
| tt sample 6 | 12/228, 13/41 | 38.75, 32.2 | 8.0, 14.4 | -13.7, -10.9 | 14.4, 13.4 | 1.380, 1.380 | 2, 2 |
| tt sample 10 | 13/74, 13/74 | 51.8, 54.3 | -17.8, -15.3 | -9.5, -7.2 | 19.4, 16.6 | 1.386, 1.387 | 2, 2 |
| tt sample 14 | 12/202, 12/202 | 28.5, 34.0 | 10.35, 6.3 | -11.4, -14.6 | 9.7, 17.1 | 1.371, 1.370 | 3, 3 |
| tt sample 16 | 13/138, 13/138 | 30.8, 35.3 | 30.8, 35.3 | -14.4, -6.9 | 21.3, 19.3 | 1.413, 1.410 | 2, 2 |

The lock time (dll_lock_ns) is the simulated time of the first table. The rows on the worst tap move as follows: dll_taps_corners reads 23.6, 19.8 and 31.1 ps at tt, ss and ff (20.9, 20.85 and 26.45 before), dll_taps_slow_cold 12.3 ps (13.8) and dll_taps_fast_hot 39.4 ps (40.95), all within 50 ps. Of the samples run, 1, 3 and 10 still miss dll_taps, by about as much as before, and sample 4 now passes it at 46.1 ps. The 20-sample rows dll_taps and dll_taps_3sigma were not run again.

Most of the change is the time step, not the search. The former search at 20 ps gives tap_error_ps 23.9 at tt, 19.5 at ss, 31.15 at ff, 42.1 on sample 2 and 73.8 on sample 3, within 0.4 ps of the new search, with tap10_error_ps -12.0, -5.7, -20.85, -20.75 and -19.1 and the same lock codes. On sample 2 the step alone moves tap 10 by 8 ps and tap 5 by 7.6 ps. The lock moved by one code at ss and ff because one code of the pair settles within a few ps of the arbiter's flip, and both moved with the step. At ss, fine 170 settles 6.0 ps early and reads early at 20 ps, against 2.8 ps early and late at 50 ps. At ff, fine 144 settles 1.5 ps early and reads late at 20 ps, against 2.3 ps early and early at 50 ps. At ss -40 C 1.71 V the flipping pair moved from 71 and 72 to 72 and 73 the same way, and the search reached 73, the late code of the pair, from below, so tap 10 reads 0.8 ps late instead of 7 ps early. The fine step at the lock moves by up to 5 ps. The former search at 20 ps moved it from 14.9 to 16.7 ps at tt and from 22.7 to 18.6 ps at ff, so most of that is the step as well, and the bench now reads it on the settled values extrapolated for the two decision edges. The line power moves by under 0.005 mW. dll_decisions now also counts decisions taken on the settled edges of the estimate.

The search ends on whichever code of the flipping pair it decides last. Aiming the estimate 5 ps early makes it reach the pair from below more often than before, as at ss -40 C 1.71 V and on sample 4, where the lock now rests on the late code and tap 10 moves by one fine step (-2.75 to 13.7 ps on sample 4). The flip on sample 4 lies within 1 ps of the settled tap 10 at fine 166, so the side it is reached from decides that code. The former search at 20 ps came from above, read 166 late at 0.8 ps early and locked at 165, and the new one came from below and read it early at 1.3 ps early. On sample 6 the first estimate falls on the other side of the half-way point between coarse 12 and 13, so the line locks at 13/41 instead of 12/228, with the same tap 10 within 3 ps. On sample 14 the former search at 20 ps gives a worst tap of 33.55 ps, so its 5.5 ps rise is the step.

## Found on the way

The ratio of 1.013 between a settled edge and the first one put the first estimate 3 to 17 fine steps low in all 21 tt runs of the sign-off run of 379643c. Those runs give 1.0075 with a spread of about 0.003 (with zero_code at 3450), and the bench now uses 1.0075. The first estimate then lands one fine step from the lock at tt and up to five away on the samples above. The ss, ff and hot and cold conditions need 0.95 to 1.06, which the secant takes up.

The first full edge after a one-step move still carries 35 to 90% of the step (6.2 of 16.6 ps from fine 103 to 102 at tt, 13.3 of 15 ps from 86 to 85 on sample 3), and a carry kicks it the other way by up to 46 ps (fine 144 to 143 at ff, 119 from 120 on sample 2). We first let that edge count when it landed within 3 ps of the delay that the last settled code and the slope predicted. In the first tt run it missed by 6 ps, and a carry moves it the other way, so the bench counts no first full edge as settled. A carry makes the next two changes look slower than the lines are, so such a step still costs four edges.

Estimating from two edges with a decay ratio of 0.12 before one was measured saved one edge at ff and on samples 2 and 3, but cost one at ss. At ff 125 C 1.71 V, where the line's start decays by 0.28 an edge, the estimates overshot to fine 190 and back, and the run needed 583 ns and eight decisions. The bench estimates from two edges only with a measured ratio.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet). Those of the last two sections come from the single runs named there. The tt run at 20 ps is a signoff sim run of the bench, and the others ran the same deck under the header and cells of the sign-off run's decks.
