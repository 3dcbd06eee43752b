# Closed loop on transistors

The loop bench (benches/loop.py, bench `loop` of signoff/telsil.toml) characterizes the blocks on transistors at its corner, fits the behavioural model to them, runs the controller's calibration in that model, and then runs two closed loops side by side from the model's settled state: a settling run with a fitted DCO and dividers and every other block on transistors, and a ten-cycle run with every block on transistors. The controller (rtl/telsil_ctrl.sv) runs in d_cosim under Icarus through its wrapper benches/cosim/telsil_ctrl_cosim.sv. Every logic output reaches the analog through a kit buffer (sky130_fd_sc_hd__buf_1) on its own supply, so power_mw is the analog share. The reference comes through 100 ohm with 60 ps edges and clk_out drives the serializer's 200 fF.

## Characterization

The characterization lives in telsil/characterize.py, which the loop and model benches both call. Each run works at its own corner, from the netlists, header and supply that signoff hands the bench, in the bench's own folder, with at most four ngspice runs at once, and fewer while the cores are taken by runs at its own priority or above (telsil.ngspice.CoreGate), since niced work yields to it. Every deck holds only the blocks that its figure needs and the kit buffers of the code lines those blocks read. Three groups of runs go side by side.

- Oscillator. A search of the band at fine code 64 (the two end bands, then the predicted band and its neighbours) and two fine codes, in 20 ns runs of the DCO with its own loads, clkbuf into 200 fF and div2. Then a two-cycle run with injection off at the chosen codes adds div10 with the PFD as the divider's load. This start run starts as the whole core does (doc/notes/loop-core-start.md): the bias nodes are held by 10 nF from the operating point until 4 ns, when the ring has started, since the DCO header's start otherwise kicks the bias that the delay line shares for over 100 ns, and the divider is released a reference period later than in the other block runs, since the ring runs some MHz off its settled frequency over its first 20 ns. It gives the first divider edge after reset, the delay from an a/b crossing of the ring to the divider edge, and the ring's own frequency, from which the integrator takes its fractional preset. The pull of the switch is then measured with pulse_gen driving it, in four runs of nine pulses on the DCO with its own loads. Each pulse lands 100 ps later (or earlier) on the measured ring than the one before, more than the pull can take back, and the two runs of each direction start half a walk apart.
- Injection path. A secant search on the delay line's combined code (phase_select as load) finds the code that puts tap 10 at 20.0 ns, read on the fourth reference edge so that the gate lines have settled. Where the secant lands within 24 codes of its last two runs, no more than 128 codes apart, its code is taken without a run of its own. One run of delay_line, phase_select and pulse_gen then gives, at trims 96 and 160, each window's mean pulse centre after the reference edge that launched it, the trim step and the pulse width. The second trim's pulse_gen, with its own stopped ring as load, takes an ideal copy of the selector's output and of pbias, so the selector and the bias are loaded as in the core. In this run the controller drives the mask in chaotic mode with its detectors held at zero, because a train of every window lands about 40 ps later than the loop's sparse patterns (doc/notes/loop-pulse-pattern.md). Each pulse takes its window and cycle from the masks in the controller's log.
- Detector. One run of pfd_tdc with a divider skew that changes every 4 ns cycle gives the skew at which lead flips (the PFD's own zero) and the TDC's LSB.

A characterization that fails or gives a value that is not finite stops the bench with an error that names the blocks and the corner.

## Model and calibration

fitted_model turns these into the parameters of telsil/model.py: the DCO's frequency against band and fine code (set so that the start run's integrator gives 1.000 GHz), the pull table binned over one period, the start run's divider delay, the TDC's LSB and zero, a DLL that is exactly 20 ns at its preset, and path delays folded so that each window's pulse lands in the model where the path run put it. The model then runs the controller's calibrate step (START 2 of the wrapper), started in lock with trim at mid-scale, and the trim it ends with goes into both closed loops. The trim that the path runs alone would choose is printed beside it as trim_characterized.

## Settling run

The DCO and dividers are one Verilog-A model (model/dco_divider.va) that integrates the phase from the fitted frequency table and pull table and gives the divider edge from its phase, so no 1 GHz waveform sets the time step. Bias, delay line, phase selector, pulse generator, PFD and TDC are on transistors, and the stopped transistor ring loads the pulse generator's output. The controller starts in run mode from the settled state with injection off, the divider placed late of the PFD's zero by the corner's start error (300 ps at tt, 400 at ss, 210 at ff, where the first edge lands a ps or two short of its aim and the row's floor is 200 ps), and switches injection on once the TDC reads within two LSB. The run stops once injection has been on for twelve cycles: a `stop when` on the pulse generator's output finds the first pulse, and the run resumes to the reference edge that ends the twelfth cycle from the one the pulse lands in, so its last ten cycles begin two cycles after the capture. Its time-out is twice the count that the fitted gains need, three capture cycles and twelve injecting ones plus the cycles that the proportional path takes to bring the start error inside the two-LSB window, (1 - 2 LSB / e0) / g with g = 2 Kp Kdco T_ref / (f0 LSB), where Kp is the one that the controller's gain step sets on the fit (telsil.model.loop_gain_setting), as the preset starts use. A run with no pulse, or one that reaches its time-out before twelve injecting cycles, fails. The bench prints the count as settling_cycles and the fitted need as settling_cycles_needed. A fixed count served before, 25 cycles and 30 at ss, where injection came on only in cycle 16 (doc/notes/loop-two-run-attempts.md). start_error_ps is the first cycle's offset from the PFD's zero, and settle_error_ps the largest reference to divider offset over the last ten cycles.

## Transistor run

Every block is on transistors, with the bias held through the ring's start and the divider released late as in the start run. The run starts in run mode in the model's settled state with the start run's integrator and injection gated, and the controller switches injection on from the TDC as the chip does, on the third reference edge, once the delay line has run two cycles from the operating point. Its injection window is opened to 15 LSB for this run, and the reference is placed so that the divider, as the start run's first divider edge and the integrator's correction predict it, falls 100 ps late of the PFD's zero. The correction is counted from the ring's start, since the ring has run at the corrected code from there. The code lines are held at their presets through the operating point, so the delay line's gate lines start settled (doc/notes/loop-code-lines-at-op.md). The controller drives its first mask on the edge after, so the four cycles from there are the injection's step response. After them the reference moves 20 ps late, which puts the divider 20 ps early of the PFD's zero, and five cycles later it moves to 20 ps early of its first place, which puts the divider 20 ps late. The code seed is the first one under which every window fires at least three times in the ten measured cycles and some window fires in every cycle of the step, from a run of the controller alone.

| Figure | Meaning |
|---|---|
| phase_error_ps | largest reference to divider offset over the ten measured cycles |
| count_errors | cycles in which the ring does not make exactly 20 periods |
| correction_errors | cycles more than 10 ps from the PFD's zero in which the integrator does not step toward it, with the cycles counted on each side printed |
| inj_error_ps | worst of the ten phases' mean pulse centre error against the reference's time base |
| inj_common_ps, inj_spread_ps | the phases' mean error and the largest departure from it |
| power_mw | analog supply power over the ten cycles |

The ideal centre of a pulse lies after the reference edge that launched it by the PFD's zero, less the divider delay, plus the pull's zero, modulo the ring period. That is where a ring whose divider edge sits at the PFD's zero has its zero-pull points, so a trim error shows whatever the captured ring does. A phase that never fires makes the figure fail. The integrator's step for each cycle is read from the wrapper's cycle log two edges later, since the TDC code is read on the falling edge and registered on the next rising edge, so the run lasts two edges past its measured cycles.

## Model agreement

The model is compared with the transistors on two steps, each well above a TDC LSB.

- Off-mode step. The oscillator side (bias, dco, clkbuf into 200 fF, div2, div10 and pfd_tdc) runs closed by the controller in run mode with injection off, its integrator at the start run's value for 1.000 GHz, and it starts as the start run does. After three lead-in cycles the reference moves 160 ps late (held between three and five TDC LSB), and ten cycles are measured. This deck runs beside the calibration and the transistor run, at nice level 10, since nothing on the bench's chain waits for it before the model's replay.
- Injection step. The transistor run's four cycles from its first injecting cycle, which begins about 100 ps late of the PFD's zero.

The model replays each from the run's first divider edge, with its controller fed the TDC values that the run recorded, so the two loops see the same codes and the sigma-delta's dither drops out. The off-mode replay takes its ring frequency from the ring over the step run's own lead-in and its divider delay from the start run, and the injection replay takes them from the start run, with each window's path delay set so that its pulse lands at the centre measured in the transistor run. The off-mode trajectories are taken less their mean over the lead-in and compared over the ten measured cycles. The injection trajectories are taken less their last cycle before the first reference step and compared over the step's four cycles.

| Figure | Meaning |
|---|---|
| model_step_off_error_pct | largest gap of the off-mode step, as a share of the step |
| model_step_chaotic_error_pct | largest gap of the injection step, as a share of its first cycle's offset |
| model_error_pct | the larger of the two (row model_agreement, and model_agreement_stretch at half its limit) |
| model_decay_error_pct | gap between the injection step's areas after its first cycle, as a share of the transistor run's (row model_decay) |

The largest gap of a geometric decay moves by only about 0.37 of a pull error, so a pull 38% weak still gives under 20% there. The area after the first cycle moves by more than the pull error, so a pull 20% weak fails model_decay (tests/test_measure.py).

## Results

The tt and ss columns come from the sign-off run of .ci/run on a clean clone of commit b2c9f52, and the ff column from `signoff sim signoff/telsil.toml loop --corner ff` on commit 7daeb5f, which no longer adds the ring run's pulse shift to the path delays (schematic; the settling run's DCO and dividers and the replays are the model fitted at the corner). Every deck ran at trap, trtol 3 and a 15 ps maximum step, with the DCO's fine bank holding its load nodes (doc/notes/dco-fine-memory.md).

| Figure | tt | ss | ff |
|---|---|---|---|
| ring run integrator (start run) | 72.886 (72.999) | 81.356 (81.568) | 65.922 (66.128) |
| a/b crossing to divider, ring run (start run), ps | 45.9 (45.3) | 234.1 (234.0) | 910.4 (911.0) |
| core_path_shift_ps, from 2 pulses, printed | -1.3 (applied) | +4.9 (applied) | +22.9 (printed only) |
| trim from the model's calibration (path runs alone) | 139 (139) | 123 (122) | 111 (112) |
| start_error_ps, settling run | 296.2 | 397.8 | 207.3 |
| settle_error_ps, last ten cycles (25, 30 at ss) | 16.0 | 2.2 | 11.5 |
| phase_error_ps, transistor run | 34.7 | 42.7 | 29.6 |
| count_errors | 0 | 0 | 0 |
| correction_errors (late, early cycles counted) | 0 (1, 2) | 0 (1, 1) | 0 (1, 6) |
| inj_error_ps (common part) | 15.6 (+0.3) | 20.6 (+9.2) | 16.2 (-2.1) |
| model_step_off_error_pct | 8.7 | 25.6 | 7.4 |
| model_step_chaotic_error_pct | 12.1 | 14.6 | 11.0 |
| model_decay_error_pct | 33.3 | 5.8 | 4.0 |
| power_mw | 6.25 | 5.48 | 7.29 |
| CPU minutes: bench, ring run, off-mode step, transistor run, settling run | 97.7, 8.8, 7.8, 29.6, 27.6 | 106.6, 7.8, 6.7, 28.9, 35.8 | 115.2, 10.5, 8.6, 33.8, 28.0 |

Every lock row is met at every corner. With the pulse shift applied, the sign-off run of b2c9f52 locked the ff transistor run about 33 ps early, with 9 early cycles and no late one, so lock_correction had no figure there (doc/notes/loop-ring-pulse-shift.md); the run above is the same corner without it. The ring run now corrects the integrator by -0.11 to -0.21 fine LSB and the divider delay by under 1 ps, under the plan's one fine LSB or 5 ps, but the reference placement it gives the transistor run is 19.7 and 14.6 ps earlier at tt and ss than the start run alone would put it, so it stays and prints that figure as ring_placement_correction_ps (doc/notes/loop-core-start.md). The model agreement is met at tt and ff and misses at ss, where the transistor ring comes back from the off-mode step more slowly than the model, and model_decay misses at tt, where the model's pull after the first injecting cycle is weaker than the transistor switch's (doc/notes/model-agreement-steps.md).

The whole-core start faults found on the way (the ring's start kicking the shared bias, the ring's first 20 ns, the selector's mask bits left set at the operating point) are in doc/notes/loop-core-start.md and doc/notes/loop-two-run-attempts.md, and the runs with a faulty lead in doc/notes/loop-lead-faults.md.
