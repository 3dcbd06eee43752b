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

With the vectors cut, the bench's model runs still took about 16 CPU minutes at tt in the sign-off run of 379643c. We counted each run's time points on the fitted parameters of that run (model bench at tt), with the bench's runs driven by a development script that calls the bench's own run functions. A cold start took 742,000 to 760,000 time points, the calibration 289,000, each spur run 142,000 to 168,000 and each step run 89,000 to 98,000, 7.10 million in all. The eight cold starts were 85% of them.

We tried a rule that cuts them to a quarter, and it is not in the model. The cold starts and the calibrations held, but several figures moved past the limits that we set for the change (every lock within 0.1 us, the same trim and settling times, the spur rows within 0.3 dB, the bandwidth within 2%, the replays within 1 ps). Most of the moves are of the size that a 0.5 ps change of the old rule's own numerics gives, so those limits are below the model's own spread. At ff, though, the all-phase and chaotic spurs fell by more than 3 dB, which we have not explained.

### The rule tried

- The DCO split the time to its next output edge, rising or falling, into equal steps of at most 1 ns, and the last step ended 0.05 ps past the edge as before. The deck's maximum step went from 100 ps to the same 1 ns. ngspice rejects a step when the bound that the DCO computes at the new point is under about 0.9 of the step just taken, and an even split keeps the bound equal to the step taken. Away from pulses and breakpoints this takes two time points a DCO cycle.
- The edge guard on ref was replaced by a PWL corner 0.05 ps past mid-level on each reference ramp, a breakpoint, so ref_d came at that corner whatever the DCO's steps were. Under the guard, ref_d comes at the first time point past mid-level, 0 to 3.5 ps late depending on the steps before the edge, and 1.9 to 2.7 ps late on average in the runs of 379643c below.
- The figures took each divider edge at the sample where the observation DAC's ramp starts, which its breakpoint provides. The ramp's end has no breakpoint, and a mid-level crossing interpolated across the ramp read up to 1.4 ps late at tt and 4.0 ps late at ss in the runs of 379643c, and up to 8 ps late with the longer steps.

Two other forms came first. Even steps to the rising edges only, with the 100 ps maximum step and the guard kept, gave a tt cold start of 320,000 time points with the same lock. Even steps to both edges with the guard kept gave cold starts of about 205,000 time points, but start phase 1 locked at 18.94 us against 18.82 us: at 12.72 us, in acquire, the TDC read 1 where 379643c read 3, because the guard's ref_d had moved within its 3.5 ps and the skew sat at a code boundary. The reference breakpoint was added for that.

### Side by side at each corner

All figures are the model's, on the fitted parameters of the sign-off run of 379643c, and each column pair ran side by side on the same machine, loaded by other simulations (load average 14 to 20 on 8 cores). 379643c ran from a development copy of that commit, and the even steps from a copy of this branch before the rule was taken out. The first table uses the model bench's fits (model/CORNER/model_parameters.json), with the DLL code that the bench's parameter file option derives from the fit. CPU minutes are the sum of what each deck printed for itself. The decks of 379643c print none, and at ss its runs took 16.0 CPU minutes by the development script's accounting of each ngspice process, against 4.1 for the even steps beside them.

| Figure | tt, 379643c | tt, even steps | ss, 379643c | ss, even steps | ff, 379643c | ff, even steps |
|---|---|---|---|---|---|---|
| cold start locks (us) | 18.60 to 19.10 | 18.60 to 19.10 | 19.22 to 19.80 | 19.22 to 19.82 | 18.96 to 19.46 | 18.96 to 19.46 |
| largest lock move (us) |  | 0.00 |  | 0.04 |  | 0.02 |
| calibration_trim | 141 | 141 | 123 | 123 | 111 | 111 |
| calibration_residual_ps | 15.23 | 15.23 | 5.85 | 5.85 | -7.74 | -7.74 |
| spur_single_dbc | -52.42 | -52.93 | -54.09 | -53.32 | -52.04 | -51.61 |
| spur_allphase_dbc | -41.30 | -41.30 | -44.04 | -44.05 | -39.36 | -43.04 |
| spur_chaotic_dbc | -47.72 | -47.79 | -50.28 | -50.36 | -44.06 | -47.33 |
| spur_advantage_db | -4.69 | -5.14 | -3.80 | -2.96 | -7.98 | -4.28 |
| spur_off_dbc | -113.92 | -112.01 | -86.62 | -83.50 | -83.98 | -84.00 |
| step_bandwidth_mhz | 1.062 | 1.086 | 1.024 | 1.012 | 1.274 | 1.308 |
| step_off_settling_ns | 1180 | 1180 | none | 1180 | 740 | 760 |
| step_chaotic_settling_ns | 80 | 80 | 280 | 240 | 40 | 40 |
| time points (millions) | 7.10 | 1.87 | 7.09 | 1.83 | 7.38 | 1.93 |
| CPU minutes | not printed | 4.2 | not printed | 4.1 | not printed | 4.3 |

The second table uses the loop bench's fits (loop/CORNER/model_parameters.json) with the DLL line of the model bench's fit at the same corner. Only the cold starts and the calibration were run with them, and at ss three cold starts were stopped unfinished at the end of the time we had.

| Figure | tt, 379643c | tt, even steps | ss, 379643c | ss, even steps | ff, 379643c | ff, even steps |
|---|---|---|---|---|---|---|
| cold start locks (us) | 18.58 to 19.10 | 2 unlocked | 19.40 to 20.00 | 19.40 to 19.98, 5 of 8 run | 18.98 to 19.46 | 18.98 to 19.46 |
| largest lock move (us) |  | 0.00 |  | 0.04 |  | 0.02 |
| calibration_trim | 141 | 141 | 121 | 123 | 109 | 109 |
| calibration_residual_ps | 12.01 | 12.01 | -5.24 | 11.63 | 0.70 | 0.70 |
| time points (millions) | 6.30 | 1.59 | 4.07 | 1.05 | 6.60 | 1.72 |
| CPU minutes | not printed | 3.3 | not printed | 1.9 | not printed | 3.7 |

- On the model bench's fits every cold start locked within 0.04 us of 379643c and the calibration ended on the same trim at all three corners.
- spur_allphase and spur_chaotic held within 0.1 dB at tt and ss, but at ff they fell by 3.7 and 3.3 dB and spur_advantage rose by 3.7 dB. We have not found why, and that alone keeps the rule out until it is understood.
- spur_single moved by 0.4 to 0.8 dB at the three corners and spur_advantage by 0.4 to 0.8 dB at tt and ss. The bandwidth moved by 2.2%, 1.2% and 2.7%. At ss the off-mode response ended inside the band where 379643c's did not, and the chaotic settling time moved by two cycles at ss and the off-mode one by a cycle at ff.
- On the loop bench's fits, start phases 0 and 2 at tt ended with injection off after a failed calibration, where 379643c locked them at 18.94 and 18.90 us. Their TDC first read differently at 4.36 us, in the band search (17 against 15). At ss the calibration run settled on trim 123 against 121.

### The baseline's own spread

A noiseless model run is not smooth in its time points. In lock the divider sits at the PFD's zero, so a ps at the PFD changes a TDC reading, and every reading after it follows a different dither sequence. To see how far the figures of 379643c move when only its numerics change, we ran its locked runs and replays again with the guard's step at 3.0 ps instead of 3.5 ps (development copy, model bench fit at tt).

| Figure | 379643c | guard at 3.0 ps | even steps |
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

The replays are those of the loop bench run of 379643c at tt, made again through model.replay_run with its recorded TDC logs (ctrl_1.log and ctrl_6.log) and the same arguments. On 379643c they gave the same decks and the same offsets as that run. A 0.5 ps change in the guard's step moved the bandwidth by 2.4%, the off-mode settling time by five cycles and the injection replay by up to 2.3 ps.

The off-mode replay runs on recorded TDC values and without pulses, so its divider follows the same codes in both versions. Read at the ramp's start in both, its offsets moved by 0.17 ps, and the rest of the 1.3 ps is the old reading's error after the step, where the divider is away from the reference edge. The injection replay moved by up to 3.4 ps from the first pulse on, because its pulses are launched from ref_d, which came 1.9 to 2.7 ps earlier on average and without the guard's spread. At ss the off-mode replay moved by 3.9 ps as each version reports it and by 0.13 ps with the divider read at the ramp's start in both, and the injection replay by up to 5.5 ps. The loop bench run at ff stopped before its replays, so there are none to compare.

### The loop bench's fit in a cold start

The loop bench's fit, as stored, cannot run a cold start. Its straight DLL line gives negative tap delays at the walk's start code, the Verilator timing model stops on a fatal error in its active region, and the error handler waits on a mutex that it already holds, so ngspice hangs at no CPU until the time-out. The side-by-side runs with the loop bench's fits therefore use the DLL line of the model bench's fit at the same corner, which passes through the same lock code.

### What remains

Under the even steps a cold start took about 190,000 time points, 190 a reference cycle. The DCO's edges took 40 of them. The off-mode spur run, which has no pulses, took 109 a cycle, so about 70 followed the breakpoints at the reference, code and observation ramps, where ngspice cuts the step and then lets it grow back. The all-phase spur run took 430 a cycle, about 32 for each of its ten pulses, which hold 10 ps steps.

The rule would bring the model runs to about 4 CPU minutes at tt. To take it, the spur change at ff has to be explained first, and the limits for the dither-borne figures (spur_single, spur_advantage, the bandwidth and settling times, the injection replay) would have to be set against the spread above rather than against one run of the old rule. Reading the divider at its ramp's start is worth taking on its own, since it removes up to 4 ps of reading error from the replays and the step responses, but it moves the off-mode replay by that error.
