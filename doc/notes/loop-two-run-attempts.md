# Attempts of the two-run loop bench

Each attempt is one run of the loop bench on the schematic, with the settling run's DCO and dividers taken from the model fitted at the same corner.

| Attempt | Corner | Change | Settling run | Transistor run |
|---|---|---|---|---|
| 1 | tt | first two-run bench, trim from the model fitted to path runs with every window firing | not run (operating point failed, see model-dco-operating-point) | codes low at the operating point; the ring left capture and drifted to 642 ps off in twelve cycles (loop-code-lines-at-op, loop-ring-in-core) |
| 2 | tt | excess phase held by .ic, codes held at their presets through the operating point | 96 ps in the last ten of 25 cycles, captured 85 to 96 ps early | not run |
| 3 | tt | path runs with the controller's chaotic patterns at trims 96 and 160, ring run before the transistor run, repaired delay line and stronger injection device | 44.8 ps in the last ten of 25 cycles, start 295 ps | see doc/loop.md |
| 3 | ss | as attempt 3 | 95.5 ps in the last ten of 25 cycles, start 395.5 ps; injection came on in cycle 16 and the last six cycles stayed within 14.5 ps | see doc/loop.md |

In attempt 2 the pulses sat within 20 ps of the ring's zero-pull point, so the 85 ps came from the trim, whose path delays came from a train of every window (loop-pulse-pattern). In attempt 3 at ss the PI loop alone needed 16 cycles to bring 400 ps within the injection window, so 25 cycles are too few there; a longer run or acquire's raised gains in the settling run are the next step.

Every figure in this note comes from simulations of the schematic and of the model fitted to it, in the runs it names.
