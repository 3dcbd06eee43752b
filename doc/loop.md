# Closed loop on transistors

The loop bench (benches/loop.py, bench `loop` of signoff/telsil.toml) characterizes the blocks on transistors at its corner, measures the whole core's ring with injection off, fits the behavioural model to them, runs the controller's calibration in that model, and then runs two closed loops side by side from the model's settled state: a settling run with a fitted DCO and dividers and every other block on transistors, and a ten-cycle run with every block on transistors. The controller (rtl/telsil_ctrl.sv) runs in d_cosim under Icarus through its wrapper benches/cosim/telsil_ctrl_cosim.sv. Every logic output reaches the analog through a kit buffer (sky130_fd_sc_hd__buf_1) on its own supply, so power_mw is the analog share. The reference comes through 100 ohm with 60 ps edges and clk_out drives the serializer's 200 fF.

## Characterization

Each run works at its own corner, from the netlists that signoff hands it, in its own folder. Three groups of runs go side by side.

- Oscillator. A search of the band at fine code 64 (three bands a round), two fine codes, then a two-cycle run with injection off at the chosen codes, with clkbuf into 200 fF, div2, div10 and the PFD as the divider's load. That run gives the first divider edge after reset, the delay from an a/b crossing of the ring to the divider edge, and the ring's own frequency, from which the integrator takes its fractional preset. The pull of the switch is then measured with pulse_gen driving it, in three runs of twelve windows each. Each window lands 100 ps later on the measured ring than the one before, more than the pull can take back, and the runs start a third of that apart.
- Injection path. A secant search on the delay line's combined code (phase_select as load) finds the code that puts tap 10 at 20.0 ns, read on the fourth reference edge so that the gate lines have settled. Two runs of delay_line, phase_select and pulse_gen at trims 96 and 160 then give each window's mean pulse centre after the reference edge that launched it, the trim step and the pulse width. In these runs the controller drives the mask in chaotic mode with its detectors held at zero, because a train of every window lands about 40 ps later than the loop's sparse patterns (doc/notes/loop-pulse-pattern.md). Each pulse takes its window and cycle from the masks in the controller's log.
- Detector. One run of pfd_tdc with a divider skew that changes every 8 ns cycle gives the skew at which lead flips (the PFD's own zero) and the TDC's LSB.

## Ring run

Four cycles of the whole core at the codes of the oscillator side and the DLL search, with the loop's gains off, the trim that the path runs choose, and the controller in run mode with injection gated. The ring starts as in the other runs, but the divider is released a reference period later, since the ring runs some MHz off its settled frequency over its first 20 ns (doc/notes/loop-core-start.md). The bias nodes are held by 10 nF from the operating point until 4 ns, when the ring has started, since the DCO header's start otherwise kicks the bias that the delay line shares for over 100 ns.
- Over the first two cycles injection is gated. Each cycle's ring frequency and the fine code the controller drove in it give the integrator for 1.000 GHz in the core, since the bias's other loads and the fine code's dither move the ring by a fine LSB or two from the oscillator run (doc/notes/loop-ring-in-core.md).
- The run gives the a/b crossing to divider delay with the live PFD as load (48 ps at tt against 57.6 ps in the start run, whose PFD reference input is held low) and the divider edges from which the transistor run places its reference.
- The controller switches injection on at the third reference edge (its window opened wide, since the divider may sit up to about 100 ps off). Over the last two cycles each pulse's centre after its reference edge, less the path run's delay for its window at the same trim, gives how much earlier or later the whole core puts its pulses than the path runs. The mean of these, core_path_shift_ps, moves every path delay before the model is fitted.

## Model and calibration

fitted_model turns these into the parameters of telsil/model.py: the DCO's frequency against band and fine code (set so that the ring run's integrator gives 1.000 GHz), the pull table binned over one period, the ring run's divider delay, the TDC's LSB and zero, a DLL that is exactly 20 ns at its preset, and path delays folded so that each window's pulse lands in the model where the path run put it, moved by the ring run's core_path_shift_ps. The model then runs the controller's calibrate step (START 2 of the wrapper), started in lock with trim at mid-scale, and the trim it ends with goes into both closed loops. The trim that the path runs alone would choose is printed beside it as trim_characterized.

## Settling run

The DCO and dividers are one Verilog-A model (model/dco_divider.va) that integrates the phase from the fitted frequency table and pull table and gives the divider edge from its phase, so no 1 GHz waveform sets the time step. Bias, delay line, phase selector, pulse generator, PFD and TDC are on transistors, and the stopped transistor ring loads the pulse generator's output. The controller starts in run mode from the settled state with injection off, the divider placed late of the PFD's zero by the corner's start error (300 ps at tt, 400 at ss, 210 at ff, where the first edge lands a ps or two short of its aim and the row's floor is 200 ps), and switches injection on once the TDC reads within two LSB. The run lasts a fixed 25 reference cycles, 30 at ss: there the PI loop at its run-mode gains closes about 24 ps a cycle, and in 25 cycles injection came on only in cycle 16, so the last ten cycles still began 95 ps off (doc/notes/loop-two-run-attempts.md). start_error_ps is the first cycle's offset from the PFD's zero, and settle_error_ps the largest reference to divider offset over the last ten cycles.

## Transistor run

Every block is on transistors, with the bias held through the ring's start as in the ring run. The run starts in run mode in the model's settled state with the ring run's integrator and injection gated, and the controller switches injection on from the TDC as the chip does, on the third reference edge, once the delay line has settled. The reference is placed so that the divider, as the ring run's divider edges and the integrator's correction predict it, meets the PFD's zero on that edge. The code lines are held at their presets through the operating point, so the delay line's gate lines start settled (doc/notes/loop-code-lines-at-op.md). After four lead-in cycles the reference moves 20 ps late, which puts the divider 20 ps early of the PFD's zero, and five cycles later it moves to 20 ps early of its first place, which puts the divider 20 ps late. The code seed is the first one under which every window fires at least three times in the ten measured cycles, from a run of the controller alone.

| Figure | Meaning |
|---|---|
| phase_error_ps | largest reference to divider offset over the ten cycles |
| count_errors | cycles in which the ring does not make exactly 20 periods |
| correction_errors | cycles more than 10 ps from the PFD's zero in which the integrator does not step toward it, with the cycles counted on each side printed |
| inj_error_ps | worst of the ten phases' mean pulse centre error against the reference's time base |
| inj_common_ps, inj_spread_ps | the phases' mean error and the largest departure from it |
| power_mw | analog supply power over the ten cycles |
| model_error_pct | largest gap over the ten cycles between the transistor run's divider offsets and the model's, run from the same start with its controller fed the TDC values the transistor run recorded, each trajectory less its mean over the lead-in, as a share of the 20 ps step |

The ideal centre of a pulse lies after the reference edge that launched it by the PFD's zero, less the divider delay, plus the pull's zero, modulo the ring period. That is where a ring whose divider edge sits at the PFD's zero has its zero-pull points, so a trim error shows whatever the captured ring does. A phase that never fires makes the figure fail. The integrator's step for each cycle is read from the wrapper's cycle log two edges later, since the TDC code is read on the falling edge and registered on the next rising edge, so the run lasts two edges past its measured cycles.

## Results

One run of the loop bench at each corner on commit a357f1a (schematic; the settling run's DCO and dividers are the model fitted at the corner). The ff run's transistor run ended only after this landing's sign-off run had been started from the commit before this table's ff column was filled:

| Figure | tt | ss | ff |
|---|---|---|---|
| trim from the model's calibration (path runs alone) | 135 (136) | 119 (120) | 107 (108) |
| start_error_ps, settling run | 297.0 | 397.5 | 199.0 |
| settle_error_ps, last ten of 25 cycles | 44.8 | 95.5 | 9.3 |
| ring run integrator (oscillator run) | 64.99 (59.86) | 72.18 (69.58) | 59.16 (56.13) |
| phase_error_ps, transistor run | 123.7 | 83.6 | 133.0 |
| count_errors | 0 | 0 | 0 |
| correction_errors (late, early cycles counted) | none (0, 10) | none (0, 10) | none (0, 10) |
| inj_error_ps (common part) | 43.1 (-32.7) | 33.2 (-26.8) | 43.1 (-26.0) |
| power_mw | 6.2 | 5.44 | 7.25 |
| CPU minutes: bench, transistor run, settling run | 92.7, 33.4, 22.5 | 80.6, 26.8, 19.4 | 128.6, 40.0, 29.8 |

At every corner the transistor run holds the ring about 40 ps early of the PFD's zero. Its pulses land 26 to 33 ps early of their ideal centres, so the trim from the model's calibration is still 4 to 5 LSB off in the whole core, and the reference steps, placed from the start point, leave every measured cycle more than 10 ps early, so correction_errors has no late cycle to judge. In the settling run the fitted model with the same trim settles 13 to 15 ps early at tt and ss.
