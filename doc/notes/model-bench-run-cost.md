# Model bench run cost

The model bench's model runs cost about 20 CPU minutes at tt, most of it in the eight cold starts, against the 4 to 5 minutes that a 12-minute bench leaves beside its characterization.

## Where the time goes

We measured the model decks with ngspice's rusage, the time-point count and a profile, on a 4 us cold start with the placeholder parameters and on the bench's runs with parameters fitted by a loop bench run at tt.

- A cold start that locks runs 20.3 us and takes about 860,000 time points, 42 a nanosecond. The DCO's step rule sets them: each half cycle of the 1 GHz output takes about 21 accepted and 11 rejected points. The steps shrink by a quarter, not by half, toward each edge, because ngspice rejects a step when the bound that the DCO computes at the new point is under 0.9 of the step just taken, and then retries at that bound.
- d_cosim advances each cosimulation to the end of every SPICE time step, as its shim header says. In the profile about half of the CPU time went to thread handoffs and waits (futex calls, kernel scheduling, libgomp and pthread), most of it beside the Icarus thread, and about a third to ngspice itself. The OSDI models, the Verilator timing model and the XSPICE flip-flops took a few percent each.
- Keeping every vector and writing 16 of them at each point took about a quarter of the run. The 4 us cold start wrote 97 MB of text, and it cost 12.5 CPU seconds with one vector kept against 16.9 before, with the same controller log.

## Fix

- The cold starts and the calibration keep one vector and write none, since they read only the controller's cycle log. The step runs keep the reference and the divider.
- The spur runs also keep the DCO's excess phase node (ndco#excess), and take each rising output edge where phase0 + f0 t + excess passes a whole cycle. On a placeholder run of 830 edges these edges differed from the output's mid-level crossings by 8 fs on average and 13 fs at most, and the chaotic spur by 0.04 dB at -77 dBc.

Saving fewer vectors leaves the circuit and its time points as they were, so the lock times and the calibration are the same to the last digit.

## Tried and dropped

- Stopping the calibration four cycles after it ends, with the cold start's run monitor, saves about 120 cycles. The monitor's gates and bridge add events, which move the analog time points and with them the time at which the adc_bridge reports a DCO edge. A run that starts at the PFD's zero sits where that move changes the TDC reading, and the placeholder calibration read 17 instead of -1 from its third reference edge. The calibration runs its 340 cycles again.
- A shorter spur window, judged on the edges of the side-by-side run below. spur_single moved by up to 2.2 dB and spur_advantage by up to 2.9 dB, against a saving of about half a CPU minute, so the 64-cycle lead-in and 128 measured cycles stay.

| Lead-in + measured cycles | off | single | allphase | chaotic |
|---|---|---|---|---|
| 64 + 128 (the bench) | -101.26 | -48.04 | -37.26 | -43.64 |
| 64 + 64 | -78.91 | -48.56 | -37.19 | -43.77 |
| 32 + 64 | -83.01 | -49.48 | -37.37 | -43.60 |
| 16 + 64 | -70.80 | -50.21 | -37.28 | -42.93 |

- A 40-cycle step record. The off-mode response was still 49 ps past the step at its 40th cycle, outside the 40 ps band, and the mean of its last five cycles was a quarter of the step away, which step_bandwidth refuses as unsettled. The 60-cycle record stays.

## Side by side at tt

Both runs used the parameters that a loop bench run at tt fitted (its DLL line refitted through 12.14 ns at the walk's start code, as the model bench fits it), on the same files, with the machine loaded by other simulations. The present method is commit a9100b8.

| Figure | a9100b8 | This change |
|---|---|---|
| lock_time_us (worst of eight) | 19.34 | 19.34 |
| lock_time_best_us | 18.92 | 18.92 |
| calibration_trim (ideal 140.15) | 139 | 139 |
| calibration_residual_ps | -7.88 | -7.88 |
| spur_off_dbc | -101.26 | -101.48 |
| spur_single_dbc | -48.04 | -48.07 |
| spur_allphase_dbc | -37.26 | -37.25 |
| spur_chaotic_dbc | -43.64 | -43.61 |
| spur_advantage_db | -4.40 | -4.46 |
| step_bandwidth_mhz | 1.021 | 1.021 |
| step_off_settling_ns | 1120 | 1120 |
| step_chaotic_settling_ns | 60 | 60 |
| bench_cpu_min, model runs and builds | 20.2 | 17.3 |

Every cold start locked at the same time in both runs, the eight between 18.92 and 19.34 us, with the same steps. The spur rows of sign-off (spur, spur_single, spur_allphase and spur_advantage) agree within 0.1 dB, which is what reading the edges from the phase instead of the output's samples moves them by. spur_off is the spur of a run with no pulses, 60 dB under the others, where the two readings of the edges differ by 0.2 dB. The loop bench's fit has a larger 50 MHz component of its path delays (5.4 ps) than the fit under Spur against the estimate in Behavioural model and model bench (1.65 ps), hence the higher spurs.

The second run had about twice as many other simulations beside it, so its CPU time is high. The same cold start deck of both methods, run side by side, took 130 CPU seconds before and 106 after, with 873,070 time points each and the same controller log.

## What remains

The bench's model runs still cost about 17 CPU minutes at tt, 1.8 a cold start, so with the characterization the bench stays well over 12 CPU minutes a corner. The count of time points is the rest of the cost, and the DCO's step rule sets it. We tried two other rules on a copy of the DCO model, outside the project, on the 4 us placeholder cold start with one vector kept:

| DCO step rule | Time points | Rejected | CPU seconds |
|---|---|---|---|
| half the time to the next edge, rising or falling, down to 3.5 ps (the model's) | 168,604 | 87,923 | 15.0 |
| the same, rising edges only | 108,380 | 43,624 | 9.0 |
| the time to the next rising edge plus 1.75 ps | 53,785 | 2,969 | 6.2 |

The controller made the same decisions in all three runs. In the cold start only div2 reads the DCO output, on its rising edges. The third rule puts one time point 1.75 ps after each rising edge, where the present rule puts the adc_bridge's edge anywhere from 0 to 3.5 ps after it. Either change is one to the DCO model, and it would need its own side-by-side check of the TDC readings before the bench takes it. At 6.2 CPU seconds for 4 us, the eight cold starts would come to about 4 CPU minutes.

## Time-out at ff

The bench's sign-off entry allows 60 minutes a run. A cold start on an ff-like fit made by hand from the tt one (f0 1.15 GHz at the tt band and a 907 ps divider delay) locked at 19.12 us and took 1.85 CPU minutes. One that runs to the 42 us limit without locking would take about 3.8, so the eight at two at a time take about 15 minutes of wall time. If the characterization at ff takes about as long as at tt, the ff run stays within the time-out even when no cold start locks, as none did in the ff run on commit 4e52ce1.

## Even steps to each DCO edge

With the vectors cut, the bench's model runs still took about 16 CPU minutes at tt in the sign-off run of 379643c. We measured each run's time points on the fitted parameters of that run (model bench at tt), with the bench's runs driven by a development script that calls the bench's own run functions. A cold start took 742,000 to 760,000 time points, the calibration 289,000, each spur run 142,000 to 168,000 and each step run 89,000 to 98,000, 7.10 million in all. The eight cold starts were 85% of them.

### Change

- The DCO splits the time to its next output edge, rising or falling, into equal steps of at most 1 ns, and the last step ends 0.05 ps past the edge as before. The deck's maximum step is raised from 100 ps to the same 1 ns. ngspice rejects a step when the bound that the DCO computes at the new point is under about 0.9 of the step just taken, and an even split keeps the bound equal to the step taken, so almost no step is rejected. Away from pulses and breakpoints the model now takes two time points a DCO cycle, one just past each edge.
- The edge guard on ref is gone. Each reference ramp has a PWL corner 0.05 ps past mid-level instead, a breakpoint, so ref_d is taken there whatever the DCO's steps are. Under the guard, ref_d came at the first time point past mid-level, 0 to 3.5 ps late, and where in that range depended on the steps before the edge. In the runs of 379643c below it came 1.9 to 2.7 ps late on average.
- The figures take each divider edge at the sample where the observation DAC's ramp starts, which its breakpoint provides. The ramp's end has no breakpoint, and a mid-level crossing interpolated across the ramp read up to 1.4 ps late in the runs of 379643c and up to 8 ps late with the longer steps.
- Each model deck prints its own CPU time, and the bench notes it for every run, since runs side by side share the bench's count of its children.

### Tried and dropped

- Even steps to the rising edges only, with the deck's maximum step kept at 100 ps and the guard kept. A cold start at tt took 320,000 time points and locked at the same time with the same steps. It was dropped for the rule above, which takes fewer points.
- Even steps to both edges with the guard kept. The cold starts took about 205,000 time points, but start phase 1 locked at 18.94 us against 18.82 us. At 12.72 us, in acquire, the TDC read 1 where the run of 379643c read 3, and acquire ended six cycles later. The guard's ref_d had moved within its 0 to 3.5 ps, and the skew sat at a code boundary.
- The loop bench's own fit, as stored, cannot run a cold start. Its straight DLL line gives negative tap delays at the walk's start code, the Verilator timing model stops on a fatal error in its active region, and its error handler waits on a mutex that it already holds, so ngspice hangs at no CPU until the time-out. The side-by-side runs therefore use the loop bench's fits with the DLL line of the model bench's fit at the same corner, which passes through the same lock code, as the earlier side-by-side run did.

### The baseline's own spread

The figures of a noiseless model run are not smooth in its time points, because a ps of timing at the PFD can change a TDC reading and with it the whole dither sequence that follows. To see how far the figures of 379643c move when nothing but its numerics change, we ran its locked runs and replays again with the guard's step at 3.0 ps instead of 3.5 ps (development copy, model bench fit at tt).

| Figure | 379643c | guard at 3.0 ps | This change |
|---|---|---|---|
| calibration_trim | 141 | 141 | 141 |
| spur_single_dbc | -52.42 | -52.52 | -52.93 |
| spur_allphase_dbc | -41.30 | -41.43 | -41.30 |
| spur_chaotic_dbc | -47.72 | -47.84 | -47.79 |
| spur_advantage_db | -4.69 | -4.69 | -5.14 |
| step_bandwidth_mhz | 1.062 | 1.088 | 1.086 |
| step_off_settling_ns | 1180 | 1080 | 1180 |
| largest move of the injection replay | | 2.3 ps | 3.4 ps |
| largest move of the off-mode replay | | 0.4 ps | 1.3 ps |

The replays are those of the loop bench run of 379643c at tt, made again through model.replay_run with its recorded TDC logs (ctrl_1.log and ctrl_6.log) and the same arguments, which gave the same decks and, on 379643c, the same offsets as that run. A 0.5 ps change in the guard's step moved the bandwidth by 2.4%, the off-mode settling time by five cycles and the injection replay by up to 2.3 ps.

The off-mode replay runs on recorded TDC values and without pulses, so its divider follows the same codes in both versions. Read at the ramp's start in both, its offsets moved by 0.17 ps, and the rest of the 1.3 ps is the old reading's error after the step, where the divider is away from the reference edge. The injection replay moved by up to 3.4 ps from the first pulse on, because its pulses are launched from ref_d, which now comes 1.9 to 2.7 ps earlier on average and without the guard's spread. The limits that we set for this change (2% on the bandwidth, the same settling, 1 ps on the replays, 0.3 dB on the spur rows) are therefore at or below the spread of the baseline itself.
