# The dll bench is too slow for its budget

The dll bench takes one decision every two reference cycles (see dll-code-step-kick), so a lock at coarse 10 needs about 40 cycles: eleven walk decisions, seven fine decisions and four cycles to settle and measure. With the real phase_select as load, the deck costs about 24 ms of CPU a time point at tt, so the time point count sets the run time. We ran one code (11/128) for 140 ns at tt on one thread with KLU and compared the offsets of a late edge:

| Max step | Points | Analysis CPU | Worst tap shift against 10 ps |
|---|---|---|---|
| 10 ps | 14092 | 245 s | reference |
| 50 ps | 2928 | 70 s | 4.9 ps |
| 100 ps | 1567 | 42 s | 14 ps |
| 200 ps | 897 | 34 s | 100 ps |

Above 50 ps, the fast tap edges fall between time points, so their measured crossings wander. Looser tolerances (reltol 2e-3, vntol 0.1 mV, abstol 1 nA) saved only 8% at 100 ps. A 400 ps cap with trtol=1 took more CPU than the 100 ps cap. The bench therefore keeps a 50 ps max step, which holds the tap figures to about 5 ps of the 10 ps run. The tt run of the bench took about four CPU minutes against the 1.5 minute budget. One decision a cycle would halve the walk and search, but those decisions are taken on edges that ran through the previous code, and at tt such a bench locked with tap 10 146 ps early.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
