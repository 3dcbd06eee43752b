# Behavioural model and model bench

The model closes the whole telsil loop in one ngspice run, fast enough for cold start, calibration and the long runs that the transistor core cannot afford. The DCO is a Verilog-A phase integrator (model/dco_phase.va, compiled by OpenVAF). The controller's RTL runs in d_cosim under Icarus, through the whole controller's wrapper (benches/cosim/telsil_ctrl_cosim.sv) in the model bench and the loop bench, or the run-mode wrapper (benches/cosim/telsil_loop_cosim.sv) in make model-loop and make model-step. The PFD and TDC, the DLL taps, the phase selector and the pulse generator are behavioural Verilog with delays (model/telsil_timing.v) in a second d_cosim instance under Verilator. telsil/model.py writes the decks, builds the three models and reads the figures back.

The model bench (benches/model.py, bench `model`) characterizes the blocks on transistors at its corner, fits the model to them and then runs the model for the lock time, the calibration residual, the reference spur of each mode and the phase-step bandwidth.

## DCO

The phase in cycles is a nominal ramp plus an excess phase that is solved as a node:

- phase = phase0 + f0 t + x
- dx/dt = f(band, fine) - f0 + inj(t) pull(offset) f / width
- f(band, fine) = f0 + kband (band - band_ref) + fine_sign kdco (fine - fine_ref)
- offset = (phase - zero_phase, wrapped to half a cycle) / f
- out = vdd/2 (1 + tanh(20 sin(2 pi phase)))

The ramp is kept out of the node because reltol on a phase of several thousand cycles would allow picoseconds of error. The codes are read from the dac_bridge voltages as weighted sums, so a code change is a 20 ps ramp in frequency. The pull table is a B-source pwl of the offset voltage (1 V stands for 1 ps), so a fitted table of any length drops in without touching the Verilog-A. The table is read at the live offset and applied as a rate over the pulse, so a table entry is the shift of a pulse centred at that offset only when the table is linear across the pulse width, and a pulse that moves the ring reads the table at a moving offset. A form that holds the offset over the pulse reproduced the table within 0.05 ps on its own, but the loop decks stopped passing detector values between the two co-simulations with it, so it is withdrawn for now (doc/notes/model-pull-hold.md, model_pull_hold on signoff/pending). The live offset also sweeps at one picosecond a picosecond across the pulse, so on the table fitted at tt a pulse centred on a measured point misses its shift by up to 12.4 ps. Two forms that give the centred pulse its tabled shift, a refitted table and a hold of the offset in the deck, both made the model's calibration settle on the table's weak second stable zero, so neither is used yet. The DCO runs from time zero, and the controller's bias_en and dco_en are not modelled.

## Timing at the bridges

Only two analog signals cross an adc_bridge, ref and the DCO output. The DCO halves its step toward its next output edge and ends the last step 0.05 ps past the edge, so the adc_bridge sees every DCO edge within 0.05 ps, and it holds 10 ps steps while a pulse is high. model/edge_guard.va bounds the step to 3.5 ps (a tenth of a TDC LSB) while ref is between 5% and 95% of vdd. Digital to analog paths are exact, because XSPICE places breakpoints at the event times. Each bridge and cosimulation output adds a fixed 1 ps, and the trim arithmetic includes it.

## Timing blocks

| Block | Model |
|---|---|
| divider | d_fdiv, divide by 20, rise and fall delay divider_delay, in runs started in lock. In a cold start, div2 as a d_tff and div10 as a five-flop Johnson counter reset by div_rst, each flop switching in 2 ps, with the rest of divider_delay on buffered copies of the divider output and the Johnson state |
| PFD and TDC | skew resolved tdc_delay after each ref edge from the latest divider edge, less tdc_zero; code = floor(abs(skew) / tdc_lsb) up to 8, lead = divider late |
| DLL | tap k at tap0_delay + k (dll_delay_min + coarse dll_coarse_step + fine dll_fine_step) / 10 + tap_errors[k] after ref; early from an arbiter of tap 10 against tap 0; guard samples tap 7 on tap 0 |
| selector | mask retimed at the end of window 5; mask[k-1] enables the window at tap k |
| pulse generator | pulse at tap k + path_delays[k] + pulse_delay + trim trim_lsb, width pulse_width |

d_fdiv has neither a reset nor a Johnson state, so the cold start uses flip-flops instead. The Johnson counter shifts in the inverse of its bit 4 and its bit 0 is the divider output, so the controller's band search reads the same state code as from the transistor div10. div2 has no reset, as on the chip. Runs that start in lock tie the state input to zero. Only the band search reads it, and such a run reaches the band search only after a failed band hop.

Each tap and the mid 6 copy has its own always block for each edge. Under vlnggen the right-hand side of a delayed assignment is read when the delay ends, so a copy of ref delayed by more than half a period would otherwise take the inverse of its edge.

## Fitted parameters

The model bench and the loop bench fit the model in the same way (fitted_model in benches/loop.py). The ring's phase is counted from the a/b crossing where the injection switch acts, so zero_phase is 0 and the pull table, binned over one ring period, carries the zero-pull offset. The DLL's fitted line is 20.0 ns at the code that the delay line's search found, and each window's path delay is folded so that its pulse lands where the path run at trim 96 put it. The per-phase errors of the transistor injection path are therefore in path_delays, and the spur runs see them.

The model bench adds one delay line run at the code where the controller's DLL walk starts (coarse 0, fine 128) and fits the coarse step through that point and the lock code, keeping the local fine step. The line is short there and its current high, so its gate lines settle within the first cycle and the run reads tap 10 on the second reference edge. The loop bench's straight line through the lock code alone can reach a negative delay at the start of the walk.

## Model bench

The bench is part of the sign-off run (signoff/telsil.toml) and runs at each corner in its signoff run folder:

1. The blocks are characterized on transistors by telsil/characterize.py, as in the loop bench (DCO band and fine gain, divider delay and integrator preset, pull table with pulse_gen driving the switch, delay line code for 20 ns, path delays at trims 96 and 160 with the controller firing its chaotic patterns, PFD zero and TDC LSB), and the delay line once more at the walk's start code. A characterization that fails or gives a value that is not finite stops the bench with an error that names the blocks and the corner.
2. The fit is written to model_parameters.json in the run folder, and the OSDI files and the timing model's Verilator library are built. The library goes into the run folder, so two benches at the same corner never build into one folder, and every model run of the bench reads that one library.
3. The model runs follow, up to eight ngspice processes at a time while the machine has a free core, at nice level 10, since the loop bench's chain waits on none of them. Each run keeps only the vectors that its figures read: the cold starts and the calibration read the controller's cycle log alone, the step runs the reference and divider, and the spur runs the DCO's excess phase besides.

| Run | Start | Length | Figures |
|---|---|---|---|
| calibration | controller preset in its calibrate step, in lock at the PFD's zero, trim 128 | up to 340 cycles | calibration_trim, calibration_residual_ps |
| spur, one for each mode | controller preset in run mode, in lock, calibrated trim | 64 cycles lead-in, 128 measured | spur_MODE_dbc, spur_advantage_db |
| step, off and chaotic | as the spur runs | 60 cycles, then a 200 ps reference step and 120 cycles | step_bandwidth_mhz, step_off_settling_ns, step_chaotic_settling_ns |
| cold start, eight | controller from reset, eight divider start phases | until 64 cycles after calibration ends, at most 2,100 cycles (42 us) | lock_time_us (worst), lock_time_best_us |

The bench exits non-zero when a simulation fails, and it prints bench_cpu_min, the CPU minutes of every process it started.

For work on the model alone, the characterization can be replaced by a parameter file from a loop bench run:

```
make model-bench MODEL_PARAMETERS=build/signoff/telsil.sim.loop/spec/loop/tt/model_parameters.json
python3 benches/model.py --parameters FILE --folder build/model/bench
```

Sign-off never passes a parameter file.

## Calibration residual

The ideal trim puts the mean pulse of the ten windows on the ring's zero-pull point when the divider edge sits at the PFD's zero. It follows from the fitted delays, the DLL code, the pull table's stable zero and tdc_zero, and is kept unrounded. calibration_residual_ps is the calibrated trim less the ideal trim, times the trim LSB, taken to the nearest ring period because the calibration may settle on any aligned edge. The budget allows 15 ps for the calibration residual.

## Reference spur

Each mode runs from the same locked start with its own mask. The rising edges of the DCO output over 128 reference cycles after a 64-cycle lead-in (2,560 edges) are taken where the DCO's integrated phase, phase0 + f0 t plus the excess phase node, passes each whole cycle. That is where the output rises through mid-level, and the 1 GHz output need not be written. The straight line that fits them best is removed, so neither the start phase nor a slow drift of the loop leaks into the result. The 50 MHz component of what remains is

    a = 2 |mean(x_n exp(-j 2 pi n / 20))|

the peak of a sinusoid at one cycle in 20 edges. A phase modulation of peak theta = 2 pi a / T gives sidebands at 50 MHz of 20 log10(theta / 2) dBc, and that is the spur. The run is noiseless, so the spur comes from the fitted per-phase errors, the sigma-delta's reference-rate dither, the chaotic pattern and the calibration residual. The unit tests (tests/test_model_spur.py) check the arithmetic on synthetic edges with a known depth, drift and 100 MHz content, and the edges from a modulated phase against the mid-level crossings of the output drawn from it.

The plan's estimate takes the 50 MHz component E of the per-phase errors e_k (tap error plus path delay, 2 |mean(e_k exp(-j 2 pi k / 10))|) through

    H = rho beta / |1 - (1 - rho beta) exp(-j 2 pi / 10)|

with rho the share of windows that fire (1 in all-phase mode, the density in chaotic mode) and beta the pull table's slope over 100 ps either side of its zero. The bench prints that estimate beside the simulated spur (spur_allphase_estimate_dbc and spur_chaotic_estimate_dbc). It has no term for the sigma-delta or the chaotic pattern, so it is a floor for the simulated figure when the per-phase errors are small.

## Phase-step bandwidth

The step runs move every reference edge 200 ps late after 60 cycles in lock and run 120 cycles past the step, since with halved loop gains the off-mode response at ss had not settled after 60 (doc/notes/rtl-acquire-gain.md). They run at the Kp that the controller's gain step sets on the fit, as every preset start does (doc/notes/rtl-gain-step.md), so step_bandwidth_mhz is the bandwidth of loop_bandwidth. The divider's phase against the unstepped reference grid, less its mean over the ten cycles before the step, gives the step response s[n] once a reference cycle. Its difference is the impulse response of the phase transfer, which is taken as ended after the 120th cycle, and step_bandwidth_mhz is the lowest frequency at which the magnitude of its transform falls to 0.707. A response that ends more than a quarter of the step away from it is refused as unsettled. The off-mode run gives the PI loop's bandwidth. In chaotic mode the pulses follow the reference at once, since the taps are delayed copies of it, so only its settling time is printed. A settling time is the count of cycles up to the last sample outside 20% of the step, and a response still outside that band at its last sample has none: the bench then prints no figure and says why in a note. 200 ps keeps the TDC out of saturation (8 LSB) while the 20 ps quantum of the sigma-delta's phase stays a tenth of the step.

## Cold start

The controller starts from reset with the divider held by div_rst, and the sequence runs as on the chip: start, DLL walk and search, band search on the divider count, acquire, calibrate and run. The eight start phases set div2's first state and the DCO's start phase in quarter cycles, which spreads the divider's first edge after each release over the two DCO periods that div2 allows. The lock time is the time of the first reference edge from which the controller stays in run mode with injection on to the end of the run.

A monitor stops each run 64 reference cycles after the mask first leaves all-phase, which is when calibration ends, so a run that locks costs about half of the 42 us that a run to the time limit would. A run that fails calibration or loses lock inside those 64 cycles ends unlocked, and lock_time_us is then not printed, so the row fails.

## Results

These figures come from the model bench in the sign-off run of .ci/run on a clean clone of commit b2c9f52, at each corner, with every block characterized on its schematic and the figures from the model fitted to it. The DCO's fine bank had just been changed to hold its load nodes (doc/notes/dco-fine-memory.md), so the fits differ from earlier runs.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| lock_time_us (worst of eight start phases) | 19.44 | 19.60 | 19.38 | at most 40 |
| lock_time_best_us | 18.92 | 18.76 | 19.00 | |
| calibration_trim | 139 | 123 | 111 | |
| calibration_ideal_trim | 139.62 | 4.07, one ring period under 122.7 | 112.08 | |
| calibration_residual_ps | -4.25 | 2.81 | -6.29 | budget 15 |
| spur_off_dbc | -74.82 | -80.53 | -83.44 | |
| spur_single_dbc | -47.77 | -54.42 | -52.52 | |
| spur_allphase_dbc | -43.03 | -43.17 | -47.47 | |
| spur_chaotic_dbc | -46.22 | -49.59 | -43.72 | at most -35 |
| spur_advantage_db | -1.55 | -4.83 | -8.80 | stretch, at least 10 |
| step_bandwidth_mhz | 1.390 | 1.220 | 1.443 | plan 1 |
| step_off_settling_ns | 240 | 1160 | 680 | |
| step_chaotic_settling_ns | 60 | 120 | 40 | |
| bench_cpu_min | 36.4 | 39.7 | 38.3 | 12 |

The fits had band 10, 23 and 2 with -0.809, -0.637 and -1.047 MHz a fine LSB at tt, ff and ss, TDC LSBs of 40.7, 31.5 and 51.3 ps with the PFD's zero at -2.0 ps, and the DLL at coarse 13 fine 103, coarse 13 fine 143 and coarse 12 fine 171.

The chaotic spur meets its row by 8.7 dB or more at every corner, but it is not below the single-phase spur at any corner, so spur_advantage misses its stretch row by 11.5 to 18.8 dB. The per-phase errors of the injection path (phase_error_component_ps 4.8 to 5.7 ps) reach the chaotic mode, which fires every window, and not the single-phase mode, which fires one path only.

## Spur against the estimate

The fitted path delays at tt have a 50 MHz component of 1.65 ps, and the pull table's slope over 100 ps either side of its zero is 0.31 (0.48 within 25 ps of it).

| Mode | Simulated | Estimate, beta 0.31 | Estimate, beta 0.48 |
|---|---|---|---|
| all-phase (rho 1) | -45.65 dBc | -51.48 dBc | -48.42 dBc |
| chaotic (rho 0.5) | -57.91 dBc | -57.35 dBc | -53.54 dBc |

The chaotic figure agrees with the estimate within 0.6 dB at the bench's beta. The all-phase figure is 5.8 dB above it and equals the per-phase component passed in full (H = 1 gives -45.69 dBc), so in all-phase mode the fitted ring follows the pulses more closely than the first-order recursion behind H predicts.

To check the spur's dependence on a known error, we ran the spur runs on the placeholder parameters (a linear pull table with beta 0.3) with tap 4 made 30 ps late, a 50 MHz component of 6 ps, using a development script around spur_run. The all-phase spur was -42.65 dBc against an estimate of -40.48 dBc, and the chaotic spur -48.68 dBc against -46.38 dBc. Both are 2.2 to 2.3 dB under the estimate, and the two modes differ by 6.0 dB in the model against 5.9 dB in the estimate. The same runs without the tap error gave -59.5 and -74.5 dBc.

## Cost

The DCO bounds its step near each output edge, so the model takes about 42 time points a nanosecond, and d_cosim advances both cosimulations at each of them. A cold start that locks in 19 us and stops 64 cycles later took 2.3 CPU minutes when run alone. The runs now keep only the vectors that they read, and a cold start deck of each form, run side by side on a loaded machine, took 106 CPU seconds against 130 before, with the same time points and the same controller log. In the side-by-side run of the note Model bench run cost, on a loop bench run's fit at tt, the model runs and their builds took 17.3 CPU minutes against 20.2 before, with the same figures within 0.1 dB. Each model deck prints its own CPU time, and the bench notes it for every run. Even steps to each DCO edge with the reference edges at breakpoints took a quarter of the time points, 4.2 CPU minutes for the model runs at tt, but several figures moved past the limits set for the change, most by about the spread that the model's own numerics give them and the all-phase and chaotic spurs at ff by more than 3 dB, so that rule is not in the model (note Model bench run cost, section Even steps to each DCO edge). The characterization's decks have been cut to the blocks that each figure needs, and at tt it took 22.5 CPU minutes against 35.2 for the old decks, in runs beside other benches on a loaded machine (note Characterization cost). The budget for the whole bench is 12 CPU minutes a corner, and the sign-off run's figures are in the README.

## Known gaps

- The characterization is the loop bench's, and it runs again here, since benches share no results. Its pull sweep walks the pulses against a two-point frequency estimate, which the review of the first landing found can lock the ring at ff.
- The DCO runs from time zero and the bias start is not modelled, so the start step's 1 us is the sequencer's count alone.
- The spur is that of the noiseless model. It includes the fitted per-phase errors of the transistor injection path at trim 96, but not the DLL's mismatch, which the fit does not see.
- The bench has run at tt only. ss and ff have not been run.

## Run-mode loop

The run-mode wrapper closes the same model around the run-mode RTL alone, with the presets loaded by the wrapper's own clock pulses, and its make targets remain for quick checks of the loop:

```
make model-loop    # chaotic from 200, 300 and 400 ps, off from 300 ps
make model-step    # 100 ps phase step in off and chaotic mode
python3 -m telsil.model --mode off --cycles 320 --dll-offset -8
```

They use the placeholder parameters (PARAMETERS in telsil/model.py), and their decks, logs and waveforms stay in build/model/, with the timing library kept there by a hash of its parameters. Only these targets share that library. The calibration and the replay that the loop bench runs each build their own beside their deck.
