# The sign-off run misses its 45-minute aim

The clean-clone run of .ci/run on commit dc03207 (8 cores, empty HOME) ended SIGNOFF OPEN with exit 0 after 4,803 s, against the 45 minutes that the project aims at. The session ran a few simulations of its own beside it for about 20 minutes of the last hour, so the loop figures below are somewhat high.

## Cause

signoff starts its runs eight at a time, and in this run it started the loop's three runs last, 28 minutes in, after the 58 runs of the dco, dll, output and arbiter benches. A small scratch configuration showed runs started in the order of their rows, the included (locked) rows first, and the loop rows come late in the locked limits. The loop bench then needs its characterization and its single closed-loop run on transistors, which is one ngspice process and cannot be split.

| Bench | Runs | CPU minutes (bench_cpu_min, summed) | Budget a run |
|---|---|---|---|
| dco | 5 | 12.9 | 3 |
| output | 25 | 4.4 | 1 |
| dll | 25 | 212.0 (5.2 to 13.0 a run) | 1.5 |
| arbiter | 3 | 16.3 | |
| loop | 3 | 58.3 at tt, 49.3 at ss, ff not printed | 50 |

The loop bench at ff stops at its pull characterization, and in that run it printed no CPU time. It now prints it on failure too, and two separate signoff sim runs at ff gave 21.2 and 24.3 CPU minutes. The whole run therefore used about 375 CPU minutes. The dll bench is the larger cause. Its runs cost about 4 CPU minutes at tt with the machine otherwise quiet (the dll-bench-time note) and 5.2 to 13.0, 8.5 on average, with eight runs side by side in this run. Its 50 ps maximum step is needed, since a 100 ps step saved about 30% but moved single taps by up to 26 ps on tt mismatch sample 1, as the dll-bench-time note found for one code. The closed-loop run took 35 minutes at ss and 43 at tt (100.8 and 122.8 CPU minutes a simulated microsecond).

## Fix

- The loop bench's characterization now runs side by side: three DCO bands a round, the fine pair together, and the path runs right after the delay line's search, beside the oscillator side. At ss it takes 4 minutes of wall time before the closed loop starts, against 9.3 minutes at tt before the change, both with the machine otherwise quiet. The presets, trims and lock figures at tt and ss are the same as before.
- The loop bench's decks keep only their probes. A 30 ns stretch of the ss closed loop gave the same time points and iterations with 3% less CPU time, and the tt closed run held about 1.5 GB near its end, against 2.9 GB at most before.
- `.save` in the dll and arbiter decks gave no saving that we could measure, so they keep every vector.

## After the two-run form

The loop bench now takes the two-run form and the dll bench locks from a first-edge estimate on settled edges. The runs of this landing's work gave these CPU minutes (bench_cpu_min, schematic, with other work beside them on the machine):

| Bench | Runs in sign-off | CPU minutes a run | Budget a run |
|---|---|---|---|
| dco | 5 | 2.0 to 2.7 | 3 |
| output | 25 | 0.13 to 0.17 | 1 |
| dll | 25 | 2.3 to 5.4 | 1.5 |
| arbiter | 3 | 4.5 to 4.7 | |
| loop | 3 | 92.7 at tt, 80.6 at ss, 128.6 at ff | 50 |
| model | 3 | 43.8 at tt, 50.7 at ss, 117 at ff | 10 |
| logic | 1 | 1.4 | 5 |

In the loop bench the characterization takes about 28 CPU minutes, the ring run 5 to 6, the transistor run 27 to 33 and the settling run beside it 19 to 22. The repaired delay line costs about 1 CPU minute a reference cycle in the settling run, four times the plan's estimate for the injection path, and the path runs now fire the controller's chaotic patterns over seven cycles. The model bench runs the loop bench's characterization again. The whole run therefore needs about 600 CPU minutes, and its time on 8 cores is set by the loop bench's chain of characterization, ring run and transistor run, about 45 minutes of wall time, behind the first runs of the other benches.

The clean-clone run of commit 51920e2, with the model bench in it, had the loop bench's ring runs still going 47 minutes in and its transistor runs due to end near 100 minutes. The model bench is therefore left out of signoff/telsil.toml until its characterization is shared with the loop bench and its cold starts cost less. It runs by make bench-model CORNER=..., and lock_time and spur stand on signoff/pending with its figures.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), in the run it names.

## With the ring run before the calibration

The clean-clone run of .ci/run on commit 33233fd (8 cores, empty HOME, nothing else of note running) took about 98 minutes; its telsil sign-off took 5,815 s. The loop bench, now with a four-cycle ring run before the model's calibration, a one-period preroll in the whole-core runs and a 16-cycle transistor run, took 104.7 CPU minutes at tt, 96.0 at ss and 142.1 at ff (ring run 13.5, 10.4 and 17.2; transistor run 39.2, 32.3 and 46.8; settling run 22.4, 24.4 and 27.0 beside it). Its ff chain set the run's length, finishing about 95 minutes after the run began. That run ended SIGNOFF FAIL only because lock_correction, which had no figure at ss, was off signoff/pending; the commit after it puts that row back.

Every figure in this section comes from that run, on the schematic.

## At one accuracy, with the model bench

The clean-clone run of .ci/run on commit 5622963 (8 cores, empty HOME, CI=true) took 4,671 s, with every deck of the loop and model benches at trtol 3 and a 15 ps maximum step and the model bench in the sign-off at every corner. Its benches printed 483.9 CPU minutes: loop 88.9, 93.3 and 100.5 at tt, ss and ff, model 32.8, 37.2 (to its stop at ss) and 35.2, dll 72.4 over 25 runs, arbiter 10.3, dco 9.8, output 2.5 and logic 0.9. The ff loop bench set the run's length again. Against the run of 33233fd the loop bench costs 15, 3 and 29% less at tt, ss and ff, since its whole-core runs no longer run at trtol 1, and its shared characterization costs about 22 CPU minutes against 28. The model bench at about 35 CPU minutes a corner is still three times its budget (model_bench_cpu on signoff/pending), and the run as a whole is over both its 360 CPU minutes and its 60 minutes on 8 cores (ci_time).

For much of the run's first 40 minutes the machine carried up to about 20 ngspice processes, since the loop and model benches each run up to three decks at once inside one of signoff's eight slots, so the CPU minutes of that part are somewhat high.

Every figure in this section comes from that run, on the schematic and the model fitted to it.

## With the circuit fault aimed at the model

The clean-clone run of .ci/run on commit b2c9f52 (8 cores, empty HOME, CI=true) took 7,321 s, two minutes over CI's 120. Its spec check took 5,068 s and its faults check 2,149 s, since the fault quad_length reruns the model bench at all three corners after every other run has ended. For the last 35 minutes of the run we also ran two loop benches of our own beside it, so the faults check there is longer than it would be on a quiet machine, where three model benches side by side take about 18 minutes.

| Bench | Runs | CPU minutes (bench_cpu_min) | Budget |
|---|---|---|---|
| loop | 3 | 97.7 at tt, 106.6 at ss, 109.4 at ff | 50 a corner |
| model | 3 | 36.4 at tt, 39.7 at ss, 38.3 at ff | 12 a corner |
| model under quad_length | 3 | 42.0 at tt, 47.3 at ss, 45.4 at ff | |
| dll | 25 | 93.6 at its 20 ps step (2.4 to 5.4 a run) | |
| arbiter | 3 | 11.7 | |
| dco | 5 | 11.4 | |
| output | 25 | 4.6 | |
| logic | 1 | 1.0 | |

The benches printed 550.4 CPU minutes without the fault's reruns and 685.1 with them, against 360. Under the fault the chaotic spur read -30.09 dBc at tt, where the row fails as it should, and -38.32 and -35.77 dBc at ss and ff. The dll bench at 20 ps cost 8% more than at 50 ps over the same 25 runs (86.4 in the run of 379643c). The loop bench's ff chain still sets the spec check's length. Its ring run now corrects less than the plan's one fine LSB or 5 ps at every corner (ring_run_rule on signoff/pending), and leaving it out would shorten that chain by about 10 minutes, once the transistor run places its reference without it.

Every figure in this section comes from that run, on the schematic and the model fitted to it; the fault's figures come from its run folder there.

## Sign-off run of 8735b16

The clean-clone run of .ci/run on 8735b16 took 6,173 s (103 minutes; spec check 4,854 s, faults check 1,268 s) on 8 cores, with nothing else on the machine after its first minutes. Its verdict was SIGNOFF FAIL on lock_settle at tt and ss and lock_correction at ss, every other miss on signoff/pending: it carried a controller whose halved loop gains failed lock_settle at tt and ss and lock_correction at ss, and which is out of the product again (doc/notes/rtl-failure-paths.md). The fault quad_length reran the model bench at tt alone (37.6 CPU minutes), where the run of b2c9f52 reran it at every corner for 134.7. Its benches printed 573.5 CPU minutes in all (loop 90.6, 98.0 and 104.7 at tt, ss and ff; model 38.6, 40.4 and 40.6; dll 96.7 over 25 runs; arbiter 11.4; dco 9.7; output 3.1; logic 2.1).

Every figure in this section comes from that run, on the schematic and the model fitted to it.

## Sign-off run of f008333, within the hour

The clean-clone run of .ci/run on f008333 (8 cores, empty HOME, CI=true, nothing else running) took 2,539 s (42 minutes): spec check 2,030 s, faults check 446 s. Its verdict was SIGNOFF OPEN, every failure on signoff/pending, exit 0. The changes against the run of 8735b16: the loop and model rows first in the locked limits, the ring run out, the settling run stopped twelve cycles after injection comes on, the dll supply step at the corners only, the block decks and the model bench at nice 10, parallel decks sized to the cores not taken by work at the same priority, and the configurations side by side.

| Bench | Runs | CPU minutes (bench_cpu_min) |
|---|---|---|
| loop | 3 | 47.9 at tt, 48.0 at ss, 53.5 at ff |
| model | 3 | 19.5 at tt, 21.3 at ss, 20.9 at ff |
| model under quad_length | 1 | 18.2 (spur -30.09 dBc at tt, caught) |
| dll | 25 | 41.6 |
| dco | 5 | 4.7 |
| arbiter | 3 | 4.0 |
| output | 25 | 1.8 |
| logic | 1 | 0.6 |
| all | | 281.9 |

Against 360 CPU minutes and 60 minutes on 8 cores both are met. This machine runs the same decks faster than the one of 8735b16 (the run of dea5e64 here took 48 minutes for its spec check and 315 CPU minutes), so the figures compare within this run only. The settling run at nice 10 ended about 15 minutes after the transistor run beside it, since the model benches and the dll samples held the cores, so it now sets the end of the loop bench's chain; running it at the chain's priority is the next step.

The model bench's fit moved with the start run, which now starts as the core does: its calibration ends at trim 141 at tt against 139 before, and the chaotic spur reads -46.99 dBc against -46.22. The loop bench's calibration also ends at 141 at tt, which puts the transistor run's pulses 12.7 ps late of the ideal centre (inj_error_ps 27.16, phase_error_ps 47.02, against 15.6 and 34.7 in the run of b2c9f52); the calibration's landing moves by two codes with a fit change of under 1 ps, which the calibration's rework is to settle. At ss the off-mode step's gap grew to 33.8% (25.6% before), with the run starting 20 ns later on the band bank whose off nodes float. Every figure in this section comes from that run, on the schematic and the model fitted to it.

## Sign-off run of 9d0a27a, with the gain step

The clean-clone run of .ci/run on 9d0a27a took 2,205 s on 8 cores (spec check 1,752 s, faults check 421 s), against 2,539 s for f008333. Its benches printed 249.0 CPU minutes: loop 39.5, 39.0 and 43.6 at tt, ss and ff, model 19.5, 20.6 and 20.8, model under quad_length 21.2, dll 33.9 over 25 runs, dco 4.2, arbiter 2.9, logic 2.2 and output 1.7. The loop's settling run still runs at nice 10 and stopped after 26 cycles at tt, 23 needed. The logic bench grew to 138 cases and 2.2 CPU minutes with the zero sweeps. The controller's gain step and the stiffness check add about 4 us to the model's cold starts (lock_time_us 23.58 against 19.60 at tt, both from the model fitted to the schematic in the two runs).

## Sign-off run of cf18d2b, with the controller's shipped senses

The clean-clone run of .ci/run on cf18d2b took 2,293 s on 8 cores (spec check 1,863 s, faults check 393 s), with nothing else running on the machine. Its verdict was SIGNOFF OPEN, with every failure on signoff/pending, and it exited 0. Its benches printed 261.5 CPU minutes: loop 42.6, 41.7 and 47.1 at tt, ss and ff, model 20.5, 21.6 and 21.5, model under quad_length 18.4 (spur -30.91 dBc at tt, caught), dll 36.5 over 25 runs, dco 4.4, arbiter 3.2, logic 2.2 and output 1.8. The controller runs with its shipped senses in every bench (doc/notes/rtl-dll-dac-sense.md). The loop's phase, settling and injection errors, counts, corrections and power equal those of 9d0a27a, and so do the model's lock times and loop bandwidths, while the chaotic spur moved by 0.19, 0.02 and 0.24 dB with the path runs' fine sense (-44.03, -49.07 and -42.44 dBc against -44.22, -49.05 and -42.68). Every figure in this section comes from that run, on the schematic and the model fitted to it.
