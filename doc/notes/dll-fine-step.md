# The fine step misses 10 ps where the line locks at a low current

The DAC is linear in current, so one fine step moves the delay by about D times the step's share of the line current. Where the line locks at a low current, as at tt, ff and ff 125 C 1.71 V, the step is large. The dll bench reads tap 10 on the two decision edges that bracket the lock:

| Condition | Lock code (coarse/fine) | Fine step at tap 10 |
|---|---|---|
| ss -40 C 1.71 V | 8/73 | about 4 ps |
| ss | 12/169 | 6.4 to 7.2 ps |
| tt | 13/102 | 14.9 ps |
| ff | 13/145 | 22.7 ps |
| ff 125 C 1.71 V | 15/148 | 35.8 ps |
| tt, 20 mismatch samples | 12 or 13 | 9.7 to 33.7 ps |

The range sets the other side. Code 0 must stay under 16 ns at ss -40 C and the longest code over 24 ns at ff 125 C 1.71 V, and the lock current differs by about four times between those two conditions. With 15 coarse steps and a fine range of 1.5 coarse steps, one fine step is then 0.15% of the lock current at the fast conditions, which is 25 to 30 ps at 20 ns. The first cut had the same limit. Its step was 9.5 ps at tt (coarse 10), and it locked at coarse 14 at ff 125 C, where the step is larger for the same reason.

A fine step of 10 ps at every condition needs a fine DAC whose step follows the line current, for example a fine reference taken from the base and coarse current instead of from nbias, or a bias whose current spread over the corners is smaller. Neither is built. The tap figures are not limited by the step, since the lock sits within one step of the arbiter's point, but tap 10 can sit a whole step early or late, and the bang-bang dither in run mode moves tap 10 by one step.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), in single runs of the dll bench at the condition named and in its 20-sample tt run.
