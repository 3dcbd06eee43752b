# Closed loop on transistors

The loop bench (benches/loop.py, bench `loop` of signoff/telsil.toml) runs the whole transistor core of circuits/telsil_core.spice with the run-mode RTL in d_cosim under Icarus. Every logic output reaches the analog through a kit buffer (sky130_fd_sc_hd__buf_1) on its own supply, so power_mw is the analog share. The reference comes through 100 ohm with 60 ps edges and clk_out drives the serializer's 200 fF.

## Sequence of one run

Each run works at its own corner, from the netlists that signoff hands it, in its own folder. Nothing is shared with other benches.

1. The DCO is characterized with its real loads (clkbuf into 200 fF, div2, div10): a search of the band at fine code 64, three bands a round side by side, then two fine codes side by side, give the band and fine code for 1.000 GHz and the fine gain.
2. A run at those codes gives the first divider edge after the divider's reset is released and the delay from an a/b crossing of the ring to the divider edge. The same run trims the fine preset by its own frequency.
3. The pull of the injection switch is then measured at the same codes with pulse_gen driving it: 32 windows, each landing 35 ps later on the free ring than the one before, give the phase shift against offset and its stable zero.
4. In parallel with 1 to 3, a secant search on the delay line's combined code (phase_select as load) finds the code that puts tap 10 at 20.0 ns.
5. Right after it, two runs of delay_line, phase_select and pulse_gen at trims 64 and 192, with windows 1, 4 and 7 enabled, give each pulse's delay after the reference and the trim step. The trim that puts the mean pulse on the zero-pull point of a ring aligned to the reference is taken from these. This stands in for the model's calibration, which does not exist yet.
6. The closed loop then runs from those presets in chaotic mode (density 128 of 256, seed 1). The reference is placed so that its first edge leads the first divider edge by about 250 ps, low in the 200 to 400 ps range because the pull is weak for offsets beyond about 200 ps. The run lasts seven reference cycles of settling and ten of measurement.

The figures are taken from the last ten reference cycles: phase_error_ps is the largest reference to divider offset, inj_error_ps the worst of the ten phases' mean offsets of the pulse centre from the zero-pull point of the undisturbed ring, inj_common_ps their mean and inj_spread_ps the largest departure from it.

## Simulation cost

The closed-loop run costs about 80 CPU minutes a simulated microsecond at tt with the machine otherwise quiet (loop bench at tt, schematic, ngspice 45 with KLU, one thread, 30 ps maximum step), 103 with every core busy, and 123 in the clean-clone sign-off run of commit dc03207, where the session ran other simulations beside it for part of the time. The core holds about 1,500 transistors plus 42 kit buffers in about 10,300 circuit equations. A 30 ns stretch of the ss closed loop took 2,636 time points, 745 of them rejected, and 10,409 iterations, and device evaluation took three quarters of its CPU time, so each time point costs about 0.1 s. In the bench's start run at tt (oscillator and dividers alone), a 60 ps maximum step took as much CPU time as 30 ps (22.0 s against 21.7 s) and moved the ring's frequency by 0.35%, so the step stays at 30 ps.

Seventeen reference cycles with the lead-in take about 0.35 us, so the closed-loop run takes 28 to 43 CPU minutes a corner, over the 30 minutes that call for the specification's two-run form whenever the machine is busy. That form is not built yet (two_run_loop on signoff/pending). The characterization before it takes about 4 minutes of wall time at ss on a quiet machine and 7 minutes in the sign-off run. The time of the whole sign-off run is in the note ci-run-time.

One tt run with five settling cycles (the same bench before the last change) gave these figures, all from the schematic:

| Figure | Value |
|---|---|
| start_error_ps | 221.8 |
| phase_error_ps (last ten cycles) | 59.4 |
| inj_error_ps (worst phase) | 54.4 |
| inj_common_ps | -20.1 |
| inj_spread_ps | 34.3 |
| power_mw | 5.45 |

The reference to divider offset in that run went 222, 161, 130, -16, -91, -77, -53, -59, -41, -39, -33, -27, -28, -12, -19 and -22 ps over the cycles. Injection captures the ring in the third cycle, when the offset comes within the pull's reach. The integrator, wound up while the TDC was saturated, then leaves a static error that decays over about ten cycles, which is why the measured window now starts after seven cycles.

## Known gaps

- Injection is on from the first cycle, so the lock rows are met with the help of injection. A loop whose PFD, TDC or filter pushed the wrong way could still pass them (the logic's sign fault is caught by the RTL unit benches instead). Settling on the PI loop alone takes several microseconds on transistors, far beyond the run's budget, and is shown only in the model (make model-loop, off mode).
- The trim comes from the characterization in steps 3 and 5, not from the model's calibration.
- The model's agreement with the transistor loop on a phase step is not measured yet.
- At ff (1.89 V, -40 C) the bench stops at its pull characterization: with 35 ps pulse steps it finds no positive-to-negative zero there (the dco bench, with its own sweep, does find one). At ss the pulses land 150 ps late, so the trim from characterization misses by more than the pull can hold.
