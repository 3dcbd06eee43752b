# Ring period alternation in the pull measurement

## Cause

The first pull sweep with a walking pulse train read shifts of 1 to 7 ps across the half period where the c-gated switch is off, and two pulses at the same offset disagreed by over 2 ps. The free-running ring edges showed why. div2 on out loads the ring differently on alternate cycles, so the periods alternate between about 998 and 1002 ps at tt, and the mean period drifts by about 1 ps over the 100 ns run. The first cut extrapolated every edge with one period taken from the fine-step run, so each shift read two or three cycles away carried a few ps of error.

## Fix

dco_post.py now counts edges from the start of the run and extrapolates with the even- and odd-cycle periods measured before the first pulse. Each pulse also takes its mean period from the settled cycles in the gaps either side of it. On the same tt data, repeated offsets then agree within about 0.5 ps, and the half period where c is low stays within -1.2 to +2.5 ps at every corner.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
