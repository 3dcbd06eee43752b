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

Figures from the schematic, simulated in ngspice by `signoff`. Nothing is drawn yet, so no figure comes from an extracted layout. Every figure below comes from the sign-off run of .ci/run on a clean clone of commit 5622963, except the model bench's at ss, which stopped there on a repeated time point in its spur runs; its ss figures come from `signoff sim signoff/telsil.toml model --corner ss` on commit 823b4ba, which mends that. The lines marked model come from the behavioural model fitted at the corner, the others from the schematic (the loop's settling run has the fitted DCO and dividers, and the model agreement compares the model's replay with the schematic).

| Figure | Limit | tt | ss | ff | Crossings (ss -40 C / ff 125 C 1.71 V) |
|---|---|---|---|---|---|
| lowest band, slowest fine code (GHz) | at most 0.9 | 0.609 | 0.447 | 0.842 | 0.462 / 0.629 |
| highest band, fastest fine code (GHz) | at least 1.1 | 1.408 | 1.111 | 1.804 | 1.225 / 1.307 |
| least band overlap (% of fine range) | at least 20 | 52.5 | 40.3 | 57.7 | 30.1 / 68.9 |
| smaller pull slope (own row) | at least 0.2 | 0.182 (missed) | 0.212 | 0.288 | 0.433 / 0.107 |
| output duty into 200 fF, at half supply (%) | 47 to 53 | 50.42 | 50.95 | 50.37 | 48.64 / 51.74 |
| worst DLL tap error (ps) | at most 50 | 20.9 | 20.85 | 26.45 | 13.8 / 40.95 |
| worst DLL tap error, 20 mismatch samples (ps) | at most 50 | 6 of 20 missed, worst 75.5 | | | |
| arbiter decision point, early and lead (ps) | within 5 | 1, 1 | 1, 1 | 1, 1 | |
| loop start error, settling run (ps) | 200 to 400 | 298.9 | 398.8 | 208.6 | |
| loop settling error, last ten of 25 cycles (30 at ss) (ps) | at most 50 | 43.3 | 27.8 | 23.8 | |
| loop phase error, ten transistor cycles (ps) | at most 50 | 42.5 | 41.4 | 44.4 | |
| cycles without exactly 20 ring periods | 0 | 0 | 0 | 0 | |
| wrong integrator steps beyond 10 ps of the PFD's zero | 0 | 0 (1 late, 1 early cycle) | 0 (1 late, 9 early) | 0 (1 late, 9 early) | |
| injection timing error, worst phase, reference time base (ps) | at most 50 | 23.2 | 17.1 | 29.5 | |
| model against transistor loop, larger of the two step gaps (% of the step) | at most 20 | 22.8 (missed) | 88.9 (missed) | 39.5 (missed) | |
| model against transistor loop, area of the injection step's decay (%, own row) | at most 20 | 69.8 (missed) | 21.0 (missed) | 10.7 | |
| analog power in the transistor run (mW) | at most 18 | 6.25 | 5.47 | 7.29 | |
| lock time, reset to locked, worst of eight start phases (us, model) | at most 40 | 19.10 | 19.80 | 19.46 | |
| chaotic reference spur (dBc, model) | at most -35 | -46.87 | -50.10 | -44.06 | |
| single-phase less chaotic spur (dB, model, stretch) | at least 10 | 0.67 (missed) | -4.16 (missed) | -7.98 (missed) | |
| logic bench failures, reset unknowns (RTL around the model) | 0, 0 | 0, 0 | | | |

Rows that are not met, and parts not built yet, stand in signoff/pending with their reasons and recorded attempts.

Each bench prints its CPU minutes as bench_cpu_min. The sign-off run above took 4,671 s (78 minutes) on 8 cores, and its benches printed these CPU minutes:

| Bench | Runs | CPU minutes | Budget |
|---|---|---|---|
| loop | 3 | 88.9 at tt, 93.3 at ss, 100.5 at ff | 50 a corner |
| model | 3 | 32.8 at tt, 37.2 at ss until it stopped, 35.2 at ff (42.1 at ss in its own run) | 12 a corner |
| dll | 25 | 72.4 (1.9 to 4.2 a run) | |
| arbiter | 3 | 10.3 | |
| dco | 5 | 9.8 | |
| output | 25 | 2.5 | |
| logic | 1 | 0.9 | |
| all | | 483.9 | 360 with the faults, 60 minutes on 8 cores |

In the loop bench the shared characterization takes about 22 CPU minutes a corner, the ring run 7.8 to 10.6, the off-mode step 6.6 to 8.4, the transistor run 25.3 to 32.5 and the settling run beside it 25.8 to 30.9. The run is over its budget, and ci_time and model_bench_cpu stand on signoff/pending (doc/notes/ci-run-time.md).

![Reference to divider offset in the settling and transistor runs](doc/img/lock_transient.png)
![Pull of the injection switch against pulse offset](doc/img/pull_curve.png)

Both plots are made by doc/make_plots.py from the loop bench's run folder at tt of the sign-off run named above (schematic; the settling run's DCO and dividers are the model fitted there).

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
