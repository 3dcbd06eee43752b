# The ring's start kicked the shared bias in whole-core runs

In the transistor run of attempt 3 at tt (loop bench, commit a357f1a), the pulses of the first cycle landed 132 to 196 ps early of where the path runs had put them, those of the second 53 to 102 ps early, and from the third cycle on still 13 to 52 ps early, drifting later by a few ps a cycle to the end of the run. The path runs themselves were within 3 ps from their third cycle on. The ring, pulled by the early pulses, had moved 124 ps early in the first cycle and never came back to the PFD's zero.

Scratch runs of the whole core at tt with injection off, six reference cycles each, gave the cause:

| Run | tap 10 error, cycles 0 to 4 | nbias after the ring starts |
|---|---|---|
| as the bench ran it | -177.7, -74.4, -35.5, -28.7, -24.3 ps | up 0.6 mV by 30 ns, then back by 0.3 mV over 100 ns |
| bias nodes held by 10 nF until 4 ns | -163.7, -43.5, -1.0, 2.6, 3.0 ps | flat |

A path run at trim 96 with the ring started at 1 ns instead of left stopped gave pulses 15 to 46 ps early in cycles 2 to 5, where the same run with the ring stopped is within 3 ps. The DCO's header (200 um wide, gated by pbias) goes from no current to the ring's current as the ring starts, and the charge its gate takes moves pbias and, through the bias mirror, nbias. The delay line's current follows nbias, so about half a millivolt moves tap 10 by some tens of ps, and the bias loop takes back the kick over more than 100 ns. A chip enables the DCO long before the DLL locks, so this is a bench start, not a lock fault.

The same runs showed two more start effects of the whole core:
- The ring runs about 3 MHz fast in its first reference cycle (an integrator estimate of 66.9 against 63.1 to 64.0 in the five cycles after), so the first cycle does not belong in the integrator's correction. After it the estimate still creeps up by about 0.2 fine codes a cycle.
- The a/b crossing to divider delay is 48 ps in the whole core with the live PFD as load, against 57.6 ps in the oscillator side's start run, where the PFD's reference input is held low. The model's divider delay and the ideal pulse centre took the start run's figure.

Fix, in the loop bench:
- the whole-core runs hold nbias and pbias by 10 nF from the operating point until 4 ns, when the ring has started (bias_hold in benches/loop.py), and release the divider a reference period later than the oscillator side's runs, so the ring's first 20 ns pass before the first reference edge;
- the ring run runs before the model's calibration with the loop's gains off, so the model is fitted with the whole core's integrator and divider delay, and its last two cycles inject to time the whole core's pulses against the path runs;
- the transistor run starts with injection gated and the controller switches it on from the TDC as the chip does (on the third reference edge), and the reference is placed from the ring run's divider edges so that the divider meets the PFD's zero there.

A first cut of this fix (bias held, ring run of three cycles skipping the first, injection on from the third edge, the divider released at the usual time) was run once at tt and ss. The transistor run at tt began 97 ps late: the ring ran fast through the first cycle and the controller's gains, active in the ring run, had moved that run's divider edges, so the placement missed by about 80 ps and injection took four cycles to pull the ring in (phase_error_ps 121.2). At ss it began 54 ps early and came in within 30 ps by the first step (phase_error_ps 42.4, inj_error_ps 15.2 with a common part of -8.1 ps).

Every figure in this note comes from simulations of the schematic: the loop bench run named above, and scratch decks made from its ring and path decks.

## The ring run's corrections at one accuracy

At trap, trtol 3 and a 15 ps maximum step, with the fine bank holding its load nodes, the ring run corrects the integrator by -0.11, -0.21 and -0.21 fine LSB and the divider delay by 0.56, 0.07 and -0.67 ps at tt, ss and ff (sign-off run of .ci/run on a clean clone of b2c9f52, schematic). Both are under the plan's one fine LSB or 5 ps. The reference placement is the correction that keeps the run. We computed where the start run alone would put the transistor run's first divider edge, moved from its fine code to the ring run's integrator, from the start and ring decks of that same sign-off run. The whole core reaches that edge 19.7, 14.6 and 1.8 ps earlier at tt, ss and ff. This is the ring's fast first cycle in the whole core, which the start run, with its bias free and its divider released a reference period sooner, does not see.

So the ring run stays, and the bench prints this figure as ring_placement_correction_ps beside its other corrections. The figures above were computed outside the bench from that run's waveforms, by the formula the bench now uses; the bench itself first prints them in the next sign-off run.

## The start run in place of the ring run

The ring run is out of the loop bench. The characterization's start run now starts as the whole core does, with the bias held until 4 ns and the divider released a reference period late, and its first divider edge places the transistor run's reference. The bench prints where the transistor run's first divider edge lands against that placement as start_placement_error_ps, with an own row at 5 ps (loop_start_placement).

The first run of this form at tt (signoff sim of the loop bench, schematic) put the transistor run's first divider edge 18.25 ps early, about the 19.7 ps that the ring run had been correcting. The cause is not the whole core's ring. Until the first reference edge clocks the controller, its fine code holds the preset integrator's whole part (72 at tt), not the dithered mean (72.904) that the placement had moved the start run's edge to, and 0.9 LSB of -0.81 MHz over the 27 ns from the ring's start to that edge is about 20 ps. The ring run had run at that same whole code, so its placement took this in, and the notes above put it down to the ring's first cycle. The placement now moves the start run's edge from its own fine code to the preset's whole code. The off-mode step, which starts from the same preset, takes its reference from the same edge.

| Corner | tt | ss | ff |
|---|---|---|---|
| start_placement_error_ps | 1.94 | 5.89 | 0.73 |
| core ring against the start run at the same code, 16 to 27 ns (fine LSB) | -0.03 | -0.07 | +0.02 |
| a/b crossing to first divider edge, core (start run), ps | 46.1 (45.3) | 237.8 (235.1) | 909.0 (909.7) |

At ss the core's ring runs 0.07 fine LSB slower than the start run's at the same code, about 2 ps by the first edge, which is the bias's other loads that the ring run's integrator correction (-0.21 LSB at ss) used to take in, and its divider's first edge comes 2.7 ps later after its a/b crossing. The ss figure misses the 5 ps row by 0.9 ps, and the row stands on signoff/pending with this as its first attempt. The transistor run starts 100 ps late of the PFD's zero by design, so a placement 6 ps off moves only that start.

The figures in this section come from signoff sim of the loop bench at each corner on commit 71ffe98 (schematic), and the comparisons from that run's start and transistor waveforms.
