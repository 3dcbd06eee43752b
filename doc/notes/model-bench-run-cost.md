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
