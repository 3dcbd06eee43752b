# dco bench run time with pulse_gen

## Cause

With pulse_gen in the deck, every Newton iteration costs about five times as much as the ring, buffer, divider and bias alone. A 10 ns transient at tt took 1.4 s of CPU without pulse_gen and 7 to 13 s with it, at the same count of time points and iterations. pulse_gen's delay at trim 128 is also 2.87 ns at tt, so each pull point waits almost three ring cycles for its pulse. The pull section alone, with 38 points in one run, took 211 s of CPU at tt (scratch run), against 180 s for the whole bench.

## Fix

Not fixed yet. The bench now runs each group of eight bands and the whole pull sweep as single transients that stop, change a code or schedule a select edge, and resume, which saves a start-up for every code and point. The next step is to issue each select edge before the previous pulse has settled, with the shift of the point before as its estimate, so a point costs two cycles instead of four.
