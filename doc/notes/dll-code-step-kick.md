# A code step kicked the delay for about three cycles

The first dll bench locked badly at ff 1.89 V -40 C (tap 10 176 ps early) because every fine step lengthened the delay for a few cycles, so the binary search took wrong branches. We looked for a slow node first, but the DAC nodes all settle in nanoseconds. The kick is charge. A steered tail's drain swings between the dump node and the sum node, and the dump diode carried only the off-tail current, so it sat at 0.83 V against 0.59 V on sum at tt. Each tail moved to sum brought its drain charge along, and each switch that turned on took channel charge from sum. In a scratch step from fine 63 to 64 at tt (coarse 11, code changed 5 ns after a reference edge), sum jumped 19 mV. The ngate and pgate lines then carried the disturbance with time constants of several nanoseconds. The edge in flight came out 250 ps late and the next one 48 ps late.

We now steer every tail, coarse included, through a common cell. The dump diode matches the sum diode and carries a copy of the base current, so both nodes sit close together. A dummy switch of a third of the switch width (W=0.42 against W=1.26), shorted on sum and driven by the opposite phase, cancels the channel charge. With the same step, the edge in flight is now 6 ps off its final value and the next edge 1.1 ps. A dummy of half the switch width overcorrected (24 ps early in flight). Holding dump at the sum voltage with an ideal source and no dummy still left 95 ps, so the switch charge was the larger part.

Large steps still kick. A dll bench that read a decision every cycle, 6.5 ns after each rising reference edge, stepped fine from 128 to 64 at coarse 10 (tt), read "long" at 64 and locked at fine 63 with tap 10 146 ps early. The same bench reading every second cycle locked at fine 79 with tap 10 0.1 ps early. The dump node still sits away from sum when the coarse code is far from mid-scale, and the upper fine bits switch the most charge. The bench therefore skips the decision that follows each step. The present bench goes further and counts an edge only once its tap 10 delay has settled (dll-bench-time note).

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
