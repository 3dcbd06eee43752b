# telsil

telsil is the 1.0 GHz transmit clock of a 2 Gb/s half-rate serializer on SKY130 at 1.8 V. It is an all-digital sub-harmonically injection-locked ring PLL. An integer-N loop (PFD with an eight-stage TDC, digital PI filter with a sigma-delta fine code, three-stage ring DCO, divide-by-20) holds the ring at 20 times the 50 MHz reference. A ten-phase DLL gives injection phases 2.0 ns apart, a phase selector picks them each reference cycle under a pseudo-chaotic code, and a pulse generator with an 8-bit timing trim drives an NMOS switch that pulls the ring's phase. The chaotic choice of phases breaks up the periodic injection and its reference spur.

```
ref 50 MHz ──┬──────────────────────────► pfd_tdc ◄── div 50 MHz ◄── div10 ◄── div2 ◄──┐
             │                              │ therm[7:0] lead                           │
             │        ┌────────── logic (reference domain) ──────────┐                  │
             │        │ PI filter + sigma-delta, DLL tracking,       │                  │
             │        │ code generator (off, single, all-phase,      │                  │
             │        │ chaotic)                                     │                  │
             │        └──┬─────────────┬────────────┬─────────────┬──┘                  │
             │     coarse, fine    mask[9:0]    trim[7:0]    band, fine                 │
             ▼           ▼             ▼            ▼             ▼                      │
       delay_line ─tap,mid─► phase_select ─sel─► pulse_gen ─inj─► dco (3-stage ring) ───┴─► clkbuf ─► clk_out
       (arbiter early, guard)                                                               1 GHz, 200 fF
       bias ─► nbias (DLL DAC), pbias (DCO header)
```

## Results

The latest whole sign-off run is the clean-clone run of .ci/run on cf18d2b (schematic, and the model fitted at each corner for the model's rows). It took 38 minutes on 8 cores (spec check 1,863 s, faults check 393 s) and its benches printed 261.5 CPU minutes, faults included. Its verdict was SIGNOFF OPEN, with every miss on signoff/pending. Its controller runs with its shipped parameter defaults in every bench, and the model fit fails at a corner whose blocks have other senses (doc/notes/rtl-dll-dac-sense.md). The controller measures the loop gain after acquire and sets Kp for 0.10 a cycle, and its calibration refuses the pull's weak zero by a stiffness check (doc/notes/rtl-gain-step.md, doc/notes/rtl-calibration-stiffness.md). Its loop figures: phase error 33.08, 42.80 and 29.71 ps, settling error 18.86, 7.82 and 9.11 ps, injection error 16.55, 20.84 and 16.25 ps at tt, ss and ff, no count or correction error, 6.25 mW at tt. Model: lock time 23.58, 23.46 and 23.86 us, chaotic spur -44.03, -49.07 and -42.44 dBc, loop bandwidth 1.370, 1.438 and 1.328 MHz at the gains the controller sets. The logic bench had no failure and 13 listed misses, all the calibration residual. The table below is of the earlier runs it names.

Figures from the schematic, simulated in ngspice by `signoff`. Nothing is drawn yet, so no figure comes from an extracted layout. Every figure below comes from the sign-off run of .ci/run on a clean clone of commit b2c9f52, except the lock time and the two spur rows, which come from the clean-clone run of cf18d2b named above, and the loop bench's at ff, which come from `signoff sim signoff/telsil.toml loop --corner ff` on commit 7daeb5f. That commit stops adding the ring run's pulse shift to the path delays (doc/notes/loop-ring-pulse-shift.md), which at ff left lock_correction with no figure in the sign-off run. At tt and ss the shift was -1.3 and +4.9 ps, and their loop figures are those of the sign-off run. The lines marked model come from the behavioural model fitted at the corner, the others from the schematic (the loop's settling run has the fitted DCO and dividers, and the model agreement compares the model's replay with the schematic).

| Figure | Limit | tt | ss | ff | Crossings (ss -40 C / ff 125 C 1.71 V) |
|---|---|---|---|---|---|
| lowest band, slowest fine code (GHz) | at most 0.9 | 0.608 | 0.446 | 0.841 | 0.462 / 0.629 |
| highest band, fastest fine code (GHz) | at least 1.1 | 1.448 | 1.148 | 1.830 | 1.266 / 1.331 |
| least band overlap (% of fine range) | at least 20 | 66.2 | 51.8 | 71.2 | 49.2 / 73.7 |
| smaller pull slope (own row) | at least 0.2 | 0.223 | 0.338 | 0.314 | 0.309 / 0.146 |
| output duty into 200 fF, at half supply (%) | 47 to 53 | 50.43 | 50.97 | 50.37 | 48.61 / 51.78 |
| output duty, 20 mismatch samples at tt (%) | 47 to 53 | 48.71 to 52.13 | | | |
| worst DLL tap error (ps) | at most 50 | 23.6 | 19.8 | 31.1 | 12.3 / 39.4 |
| worst DLL tap error, 20 mismatch samples (ps) | at most 50 | 6 of 20 missed, worst 76.8 | | | |
| arbiter decision point, early and lead (ps) | within 5 | 1, 1 | 1, 1 | 1, 1 | |
| loop start error, settling run (ps) | 200 to 400 | 296.2 | 397.8 | 207.3 | |
| loop settling error, last ten of 25 cycles (30 at ss) (ps) | at most 50 | 16.0 | 2.2 | 11.5 | |
| loop phase error, ten transistor cycles (ps) | at most 50 | 34.7 | 42.7 | 29.6 | |
| cycles without exactly 20 ring periods | 0 | 0 | 0 | 0 | |
| wrong integrator steps beyond 10 ps of the PFD's zero | 0 | 0 (1 late, 2 early cycles) | 0 (1 late, 1 early) | 0 (1 late, 6 early) | |
| injection timing error, worst phase, reference time base (ps) | at most 50 | 15.6 | 20.6 | 16.2 | |
| model against transistor loop, larger of the two step gaps (% of the step) | at most 20 | 12.1 | 25.6 (missed) | 11.0 | |
| model against transistor loop, area of the injection step's decay (%, own row) | at most 20 | 33.3 (missed) | 5.8 | 4.0 | |
| analog power in the transistor run (mW) | at most 18 | 6.25 | 5.48 | 7.29 | |
| lock time, reset to locked, worst of eight start phases (us, model) | at most 40 | 23.58 | 23.46 | 23.86 | |
| chaotic reference spur (dBc, model) | at most -35 | -44.03 | -49.07 | -42.44 | |
| single-phase less chaotic spur (dB, model, stretch) | at least 10 | -7.28 (missed) | -5.16 (missed) | -1.02 (missed) | |
| logic bench failures, reset unknowns (RTL around the model) | 0, 0 | 0, 0 | | | |

Rows that are not met, and parts not built yet, stand in signoff/pending with their reasons and recorded attempts. The DCO's fine bank no longer leaves its load nodes floating (doc/notes/dco-fine-memory.md), which raised the fine gain by about 30% and moved most of these figures against the run before.

Each bench prints its CPU minutes as bench_cpu_min. The clean-clone run of cf18d2b took 2,293 s on 8 cores, and its benches printed these CPU minutes:

| Bench | Runs | CPU minutes | Budget |
|---|---|---|---|
| loop | 3 | 42.6 at tt, 41.7 at ss, 47.1 at ff | 50 a corner |
| model | 3 | 20.5 at tt, 21.6 at ss, 21.5 at ff | 12 a corner |
| model under the fault quad_length | 1 | 18.4 at tt | counted in the 360 |
| dll | 25 | 36.5 | |
| dco | 5 | 4.4 | |
| arbiter | 3 | 3.2 | |
| logic | 1 | 2.2 | |
| output | 25 | 1.8 | |
| all | | 261.5 | 360 with the faults, 60 minutes on 8 cores |

The model bench stays over its budget (model_bench_cpu on signoff/pending, doc/notes/ci-run-time.md). The same run's dll bench printed the line's tap 10 supply sensitivity, -12.56, -17.22 and -9.70 ps/mV at tt, ss and ff, against 3 ps/mV (telsil:spec:dll_supply on signoff/pending). The controller's failure paths, which the run of 8735b16 carried with halved loop gains, are back in the product with the gain step, at the normal gains (doc/notes/rtl-failure-paths.md).

![Reference to divider offset in the settling and transistor runs](doc/img/lock_transient.png)
![Pull of the injection switch against pulse offset](doc/img/pull_curve.png)

Both plots are made by doc/make_plots.py from the loop bench's run folder at tt of the sign-off run of b2c9f52 (schematic; the settling run's DCO and dividers are the model fitted there).

## Use

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys, OpenVAF, the sky130A PDK under `PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff` means signed off; `SIGNOFF OPEN` means every failure is on signoff/pending.

Set up and run the main job (`signoff run` on every configuration in signoff/, every bench at every corner):

    make setup signoff

Run the tests (the Python and RTL unit tests, then the whole sign-off, then the pending list):

    make setup test

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and telsil_core.spice, which connects them |
| benches/ | ngspice decks of the block benches and the closed-loop bench script |
| rtl/ | the logic in SystemVerilog |
| model/ | Verilog-A phase-domain DCO and behavioural timing for the model loop |
| telsil/ | Python measurement code, the model driver and the d_cosim build helper |
| signoff/ | the sign-off configurations (telsil.toml for the whole design, delay_line.toml and phase_select.toml for the two cells to be drawn, with no layout or bench yet), the locked limits and the pending list |
| doc/ | design review, design notes and failure notes |
