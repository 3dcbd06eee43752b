# The dll bench is too slow for its budget

The dll bench needs about 24 reference cycles: a coarse walk of up to 15 decisions, seven fine decisions and four cycles to settle and measure. With the real phase_select as load, the deck costs about 24 ms of CPU a time point at tt, so the time point count sets the run time. We ran one code (11/128) for 140 ns at tt on one thread with KLU and compared the offsets of a late edge:

| Max step | Points | Analysis CPU | Worst tap shift against 10 ps |
|---|---|---|---|
| 10 ps | 14092 | 245 s | reference |
| 50 ps | 2928 | 70 s | 4.9 ps |
| 100 ps | 1567 | 42 s | 14 ps |
| 200 ps | 897 | 34 s | 100 ps |

Above 50 ps, the 40 ps tap edges fall between time points, so their measured crossings wander. Looser tolerances (reltol 2e-3, vntol 0.1 mV, abstol 1 nA) saved only 8% at 100 ps. A larger trtol cap with trtol=1 took more CPU than a 100 ps cap. The bench therefore keeps a 50 ps max step, which holds the tap figures to about 5 ps of the 10 ps run, and it costs about four CPU minutes a run against the 1.5 minute budget.

Note that one decision a reference cycle is already the fastest the walk and search can go. The decision is read 6.5 ns after each rising reference edge, when the early and guard flip-flops have taken it, and the next code is applied at once.
