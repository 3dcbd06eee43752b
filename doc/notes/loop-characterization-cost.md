# Characterization cost

The block characterization that the loop and model benches share took 35.2 CPU minutes at tt, which is more than the model bench's whole budget of 12. We measured each of its decks, cut what the figures do not need, and compared every fitted figure with the old characterization at the same commit.

## Where the time went

The two runs below were made at tt on the schematic, side by side with other developers' runs, so the CPU time of a deck moved by up to about 30% with the machine's load (the detector deck took 0.86 and 1.14 CPU minutes in two identical runs). The old characterization ran through the model bench in signoff sim. The new one ran from a development script with the same header and netlists.

| Decks | Old: runs, CPU minutes | New: runs, CPU minutes |
|---|---|---|
| DCO frequency (band search and fine gain) | 7, 3.50 | 7, 0.63 |
| start run | 1, 0.99 | 1, 0.88 |
| pull | 4, 10.37 | 4, 5.62 |
| detector | 1, 1.17 | 1, 1.14 |
| delay line code search | 3, 5.57 | 2, 4.14 |
| delay line at the walk's start code | 1, 1.97 | 1, 1.01 |
| path runs | 2, 11.62 | 1, 9.10 |
| total | 19, 35.19 | 17, 22.52 |

Every ngspice run evaluates every device at every time point, and the 15 ps step sets most of the time points, so a deck's cost follows its device count and its length. The DCO frequency decks carried div10 (130 devices), pfd_tdc (320) and the kit buffers of all 42 code lines (168) beside a DCO of 98. pulse_gen (438) is most of a pull deck and, with the delay line (461) and phase_select (306), most of a path run.

## Changes

- The DCO frequency and pull decks hold the DCO with its own loads only, clkbuf into 200 fF and div2, and the kit buffers of the code lines they use. The ring drives nothing else, so the frequencies stay as they were (fine gain -0.6275 MHz a code in both).
- The start run keeps div10 and the PFD, since it measures the divider, and drops the unused code buffers. The delay line decks drop the band, fine and trim buffers.
- Both path trims share one run. The second pulse_gen, with its own stopped ring, takes an ideal copy of the selector's output and of pbias, so the selector and the bias see the same load as before. Each window's delay moved by at most 0.07 ps, and the run took 8.3 to 9.1 CPU minutes against 11.6 for the two runs.
- The secant search takes its code without a run when the code lands within 24 codes of its last two runs and these are at most 128 codes apart. At tt the secant through (13, 110) and (13, 206) gave code 2326, and the old search's third run there found tap 10 4 ps from 20 ns.
- The walk's start code is read on the second reference edge. Tap 10 there was within 0.1 ps of the fourth edge at tt (11478.0 ps), ss (15396.8 ps) and ff (8782.4 ps). The deck runs 22 ns past that edge, since the line at ss is 15.4 ns long there. In the run above it ran 18 ns past it, and a later run with the 22 ns gave the same delay in 1.21 CPU minutes.
- The detector's skew changes every 4 ns instead of 6 ns. At ss and ff both cycles gave the same PFD zero (-2.0 ps) and TDC LSB (51.311 and 31.539 ps), and at tt 40.733 ps.

## Figures against the old characterization at tt

| Figure | Old | New |
|---|---|---|
| band | 10 | 10 |
| fine gain | -0.6275 MHz | -0.6275 MHz |
| band gain | -27.317 MHz | -27.317 MHz |
| integrator preset | 62.633 | 62.633 |
| divider delay | 45.01 ps | 45.01 ps |
| TDC LSB | 40.73 ps | 40.73 ps |
| PFD zero | -2.0 ps | -2.0 ps |
| pull zero, beta early, beta late | -3.5 ps, 0.38, 0.24 | -3.5 ps, 0.38, 0.24 |
| DLL code | coarse 13, fine 103 | coarse 13, fine 103 |
| fine step | 20.72 ps | 20.72 ps |
| coarse step over the walk | 695.38 ps | 695.38 ps |
| path delays | largest change 0.07 ps | |
| trim LSB | 6.854 ps | 6.854 ps |
| pulse width | 124.51 ps | 124.51 ps |

The pull table moved by at most 0.03 ps.

## Figures against the old characterization at ss

Both ran from the same development script at ss (1.71 V, 125 C), the old one with two ngspice runs at once and the new one with three. The old one took 43.5 CPU minutes in 21 runs and the new one 26.7 in 19. The secant search needed two runs more than at tt in both, and the new one took (12, 171) from the secant where the old one ran it and found tap 10 2.9 ps from 20 ns.

| Figure | Old | New |
|---|---|---|
| band, fine gain, band gain | 2, -0.7584 MHz, -25.231 MHz | 2, -0.7584 MHz, -25.231 MHz |
| integrator preset | 71.271 | 71.271 |
| divider delay | 232.86 ps | 232.86 ps |
| TDC LSB, PFD zero | 51.31 ps, -2.0 ps | 51.31 ps, -2.0 ps |
| pull zero, beta early, beta late | -1.0 ps, 0.39, 0.11 | -1.0 ps, 0.39, 0.11 |
| DLL code, fine step | coarse 12, fine 171, 15.46 ps | coarse 12, fine 171, 15.46 ps |
| tap 10 at the walk's start code | 15396.92 ps | 15396.81 ps |
| coarse step over the walk | 328.19 ps | 328.20 ps |
| path delays | largest change 0.02 ps | |
| trim LSB, pulse width | 8.432 ps, 136.71 ps | 8.432 ps, 136.70 ps |

The new characterization was not run at ff, where only the walk's settling and the detector's cycle were checked.

## Tried and not kept

- A path run of two measured cycles instead of four, with the code seed chosen for two cycles, took 6.3 CPU minutes instead of 8.3. Each window then averages one or two pulses of other patterns, and the windows' delays moved by up to 9.5 ps at trim 96, against the 2 ps we allow a window, since a window's pulse lands up to about 13 ps apart from one pattern to the next.
- One pull run each way with 18 pulses, in two passes half a walk apart, instead of two runs each way of nine. It would save two of the four 15 ns lead-ins, about 14% of the pull's simulated time, which is within the spread that the load gives the CPU time (its first deck took 2.2 CPU minutes, against 1.06 for one of the four at about half its length), and it changes the offsets at which the curve is sampled.
- Two band runs around the prediction instead of three. The band steps either side of band 9 at tt were 30.6 and 24.0 MHz, so a band gain from one step would be up to 12% off the mean of two, and the three runs of the light deck cost about 0.25 CPU minutes.
- Shorter frequency runs. The end bands' runs would need 16 ns at ss to leave two rising edges after the six skipped, and the 20 ns runs of the light deck take 0.08 CPU minutes each.
- A delay line deck without phase_select took 0.82 CPU minutes against 1.77, but tap 10 came 15 ps earlier, which moves the lock code by most of a code.

## What is left

The characterization still takes about 22 CPU minutes at tt and 27 at ss at the load of these runs, against the 6 to 8 that the model bench's budget leaves it. The path run (about 9), the four pull runs (about 5.6) and the delay line runs (about 5) are most of it, and each of them is set by pulse_gen or the delay line running for as long as its figure needs.
