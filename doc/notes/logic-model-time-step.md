# Loop model stalled on a sub-picosecond wait

The first logic bench run ran out of memory as soon as the band search released the divider. The event-driven divider in the loop model waited for the ring's phase to reach its next div2 edge and treated waits under 1e-6 ns as already there. A wait of 0.38 ps, under the 1 ps precision of the timescale, rounded to zero, so the process woke at the same time, computed the same wait and forked again without end.

The model now takes the edge at once when the wait is under 1 ps, which moves an edge by less than the precision. The bench has run every case since without a stall.
