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

## Second pass

A second pass looked for every cut left that keeps each fitted figure within its tolerance. The best it found took the cost down by about 8% in transistor time points, far short of the 6 to 8 CPU minutes that the model bench's budget leaves, and we did not take it (below). The runs below were made from a development script with the header and netlists of the sign-off run at the same commit, on a machine loaded by other developers' runs, so we count each deck's cost as its transistors times its time points and give the CPU minutes only as a guide.

### Measured and not taken

- Code lines that only hold static gates are plain sources instead of kit buffers. These are the DLL code and mask lines of the delay line decks, the trim lines of the pull decks, and every line of the path run but the mask, the second trim's lines among them. The DCO's band and fine lines keep their buffers wherever the ring runs, since plain band and fine lines ran the ring 155 kHz faster at tt (998.476 against 998.321 MHz at band 10, fine 64), a quarter of a fine code. With plain lines, tap 10 at ss on the fourth edge of the (13, 110) run was 21210.87 ps in both forms, and the pull curve at tt moved by at most 0.04 ps.
- The detector's cycle is 3 ns instead of 4 ns, with the reference and divider inputs high for 2 ns of it. Lead and every TDC code read the same at each of the 36 skews as with 4 ns cycles, at tt and at ss.

We kept the kit buffers and the 4 ns detector cycle. The plain lines depart from the rule that logic outputs reach the analog through a kit buffer, as the transistor runs that use these figures drive them, and at ff they already move two windows by 0.8 ps of their 1 ps allowance. The 3 ns cycle reads lead 0.3 ns after it has settled at ss, with no margin left for a slower corner. Together they would save about 2 CPU minutes a characterization.

### Cost at tt of the two changes

| Decks | Transistors | Time points | Million transistor points | CPU minutes, sign-off run | CPU minutes, this pass |
|---|---|---|---|---|---|
| DCO frequency, 7 runs | 164 | 1401 each | 1.62 | 0.81 | 0.72 |
| start run | 614 | 3198 | 1.96 | 1.18 | 1.10 |
| pull, 4 runs | 633, now 601 | 4485 each | 11.35, now 10.78 | 7.02 | 5.81 |
| detector | 320 | 10710, now 8293 | 3.43, now 2.65 | 1.68 | 1.05 |
| delay line code search, 2 runs | 844, now 756 | 5940 each | 10.02, now 8.98 | 4.81 | 3.72 |
| delay line at the walk's start code | 844, now 756 | 2982 | 2.52, now 2.25 | 1.24 | 1.02 |
| path run | 1994, now 1834 | 8889 | 17.72, now 16.30 | 10.08 | 8.87 |
| total | | | 48.62, now 44.55 | 26.81 | 22.29 |

The sign-off run's CPU minutes are those of the CI run of the model bench at the same commit. The pull row of this pass comes from a run of the four pull decks alone, after the pull change below was withdrawn, and the other rows from the development run at tt. Run side by side at the same load, the old and new forms of the (13, 110) delay line deck took 2.42 and 2.15 CPU minutes, for 10% fewer transistor points, and those of the detector deck 1.28 and 1.02, for 23% fewer. At ss the total went from 58.05 to 52.95 million transistor points in 18 decks each way, and from 30.7 CPU minutes in the sign-off run to 26.8 here.

### Figures against the sign-off run

Each figure below is from the schematic. The old column is the CI sign-off run of the model bench at the same commit and the new one is this pass, at tt and ss the pull figures from the run of the pull decks alone and the rest from the development run at the same corner, and at ff everything from one development run.

| Figure | tt old | tt new | ss old | ss new | ff old | ff new |
|---|---|---|---|---|---|---|
| band, fine gain, band gain | 10, -0.6275 MHz, -27.317 MHz | the same | 2, -0.7584 MHz, -25.231 MHz | the same | 23, -0.5486 MHz, -19.267 MHz | the same |
| integrator preset | 62.633 | 62.633 | 71.271 | 71.271 | 59.237 | 59.237 |
| divider delay | 45.01 ps | 45.01 ps | 232.86 ps | 232.86 ps | 909.74 ps | 909.74 ps |
| TDC LSB, PFD zero | 40.73 ps, -2.0 ps | the same | 51.31 ps, -2.0 ps | the same | 31.54 ps, -2.0 ps | the same |
| pull zero | -3.468 ps | -3.471 ps | -0.995 ps | -1.000 ps | -4.069 ps | -4.069 ps |
| beta early, beta late | 0.377, 0.245 | 0.377, 0.245 | 0.393, 0.114 | 0.393, 0.114 | 0.390, 0.349 | 0.391, 0.349 |
| DLL code, fine step | coarse 13, fine 103, 20.719 ps | the same | coarse 12, fine 171, 15.460 ps | the same | coarse 13, fine 143, 23.164 ps | the same |
| tap 10 at the walk's start code | 11477.98 ps | 11477.98 ps | 15396.81 ps | 15396.81 ps | 8782.43 ps | 8782.43 ps |
| coarse step over the walk | 695.38 ps | 695.38 ps | 328.20 ps | 328.20 ps | 836.16 ps | 836.16 ps |
| path delays | | largest change 0.12 ps | | largest change 0.06 ps | | largest change 0.81 ps |
| trim LSB | 6.8544 ps | 6.8544 ps | 8.4323 ps | 8.4323 ps | 5.8051 ps | 5.8045 ps |
| pulse width | 124.51 ps | 124.50 ps | 136.70 ps | 136.70 ps | 112.90 ps | 112.90 ps |

The binned pull table moved by at most 0.04 ps at tt, 0.03 ps at ss and 0.4 ps at ff. At ff the plain trim lines moved the pulses on the ring by up to 0.8 ps and two windows of the path run, 2 and 10, by 0.8 ps, the others by at most 0.4 ps, so ff is where the plain lines come nearest their 1 ps allowance. At ff the total went from 49.09 to 45.00 million transistor points, and from 30.0 CPU minutes in the sign-off run to 25.1 in a development run that ran one deck at a time. The DCO, start and detector figures are the same to every printed digit, since their decks kept their band and fine buffers or, for the detector, read the same codes.

### Tried and not kept

- Delay line runs from settled gate lines. We took the gate lines (nbias, sum, ngate, copy, pgate, dump and the fine mirror) from the (13, 110) run at the phase of its fourth reference edge, moved them by the difference of the two codes' operating points, and set them with .ic in the (13, 206) run. Tap 10 on its first three edges was 21945.4, 22041.7 and 22114.4 ps, against 21915.3, 22039.4 and 22114.0 ps from the operating point and 22121.0 ps on the fourth edge (tt). At ss it was 22585.8, 22611.2 and 22683.9 ps against 22564.1, 22608.5 and 22683.4 ps. The gate lines moved only 2 to 8 mV between the operating point and the settled line, and a line that starts idle has no edge in flight, so the first cycles are short whichever voltages the gate lines start from (note Decisions taken on the first cycle after the operating point were biased). Tap 10 grew by 173 ps at tt while ngate moved 2.8 mV from its operating point, so a start state good to 1 ps would need the whole line's state at the same code.
- Pull windows from 10 ns, four ring periods apart, which cut the pull decks' time points by 20%. The pulses landed up to 5.4 ps (tt) and 8.3 ps (ss) from their old offsets on the ring, and the new points lay on the old curve within 0.17 ps rms at tt and 0.31 ps at ss. Yet the pull zero at ss moved from -1.0 to -2.9 ps and beta early from 0.393 to 0.358. The fit is that sensitive to where the curve is sampled. The old points at ss, moved along their own curve by 1 ps, give beta early 0.351 and a zero 0.2 ps away, as a point leaves the 150 ps window of the slope fit. The pull runs therefore keep their timing to the picosecond.
- The second trim's pulse_gen in a run of its own, driven by a PWL of the selector output that the path run recorded, so that the path run would carry one pulse_gen and one stopped ring fewer. Every PWL corner is a breakpoint, and the replay of the baseline path run's sel over its last 91 ns took 27922 time points, against 8889 for the whole 131 ns path run. With the corners thinned to those where sel moved by 1 mV it took 11013 time points, 2.1 CPU minutes against about 2.6 for the second pulse_gen in the path run, and its pulses came 1.1 to 3.5 ps earlier than those of the copy in the path run (6.1 to 8.0 ps unthinned). An error of 2 ps on the second trim moves the trim LSB by 0.03 ps and each fitted path delay by about 3 ps, through the 96 trim codes below the first path trim. Kit buffers against plain sources on the replay's code lines changed its pulses by at most 0.03 ps.
- Shorter detector cycles, or inputs high for half the cycle. With 2 ns cycles lead was read a cycle late at tt. At ss lead rises 1.49 to 1.74 ns after the reference edge, so with the inputs high for half of a 3 ns cycle it was read low at every skew of 30 ps or more, and at 2.5 ns the zero could not be found. The 2 ns high time of the new cycle reads it 0.3 ns after it has settled, as the 4 ns cycle did.

### What is left

At tt the characterization costs about 48.6 million transistor points (44.5 with the two changes), about 22 to 27 CPU minutes at the load of these runs. What remains is set by the figures themselves.
- The path run (16.3 million) must fire the loop's own pattern for its four measured cycles after two lead-in cycles, since a window's pulse lands up to 13 ps apart from one pattern to the next. Both trims' pulse_gens must run in it, since a replay of the selector's output is not accurate enough.
- The four pull runs (10.8 million) cannot move a pulse by a picosecond, so their lead-in and spacing stay.
- The delay line runs (11.2 million at tt, 20.2 at ss) read tap 10 on the fourth edge from the operating point, and a settled start needs the line's whole state.

Reaching 6 to 8 CPU minutes would need figures defined on less simulation, for example a path delay averaged over fewer pulses, a pull fit that is not moved by a 1 ps shift of its samples, or a search read on an earlier edge with its own tolerance. Each of those changes what a figure means and needs its own check against the loop bench.
