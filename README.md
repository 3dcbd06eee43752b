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

Figures from the schematic, simulated in ngspice by `signoff`. All come from one whole run of signoff/telsil.toml by .ci/run in a clean clone of commit dc03207 (the loop bench with seven settling cycles, doc/loop.md), which gave the same figures as the run before it. Nothing is drawn yet, so no figure comes from an extracted layout, and nothing here comes from the model.

| Figure | Limit | tt | ss | ff | Crossings (ss -40 C / ff 125 C 1.71 V) |
|---|---|---|---|---|---|
| lowest band, slowest fine code (GHz) | at most 0.9 | 0.617 | 0.452 | 0.854 | 0.467 / 0.638 |
| highest band, fastest fine code (GHz) | at least 1.1 | 1.446 | 1.139 | 1.851 | 1.261 / 1.340 |
| least band overlap (% of fine range) | at least 20 | 58.3 | 40.3 | 65.7 | 31.0 / 68.2 |
| output duty into 200 fF (%) | 47 to 53 | 50.45 | 50.51 | 50.89 | 48.20 / 51.24 |
| output duty, 20 mismatch samples (%) | 47 to 53 | 49.65 to 51.79 | | | |
| worst DLL tap error (ps) | at most 50 | 26.5 | 57.8 (missed) | 21.5 | 31.0 / 26.0 |
| worst DLL tap error, 20 mismatch samples (ps) | at most 50 | 13.0 to 75.3 (8 missed) | | | |
| arbiter decision point, early and lead (ps) | within 5 | 1, 1 | 1, 1 | 1, 1 | |
| loop start error (ps) | 200 to 400 | 221.6 | 228.0 | not measured | |
| loop phase error, last ten cycles (ps) | at most 50 | 70.45 (missed) | 461.2 (missed) | not measured | |
| injection timing error, worst phase (ps) | at most 50 | 51.5 (missed) | 256.9 (missed) | not measured | |
| analog power in the locked loop (mW) | at most 18 | 5.46 | 4.58 | not measured | |

Rows that are not met, and parts not built yet, stand in signoff/pending with their reasons.

That run took 80 minutes on 8 cores, against the aim of 45 minutes, and about 375 CPU minutes. Each bench prints its CPU minutes as bench_cpu_min, and doc/notes/ci-run-time.md gives them with the causes (the ff loop run's share there comes from a separate run).

![Reference to divider offset of the transistor loop](doc/img/lock_transient.png)
![Pull of the injection switch against pulse offset](doc/img/pull_curve.png)

Both plots are made by doc/make_plots.py from the run folder of an earlier loop bench run at tt with five settling cycles (attempt 3 in doc/notes/loop-lock-attempts.md, schematic). The pull points cluster on the late side because the pulse train walks slowly there, against the pull.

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
