# The systematic tap spread is not a load

The first dll bench put taps 4, 5, 8 and 9 16 to 27 ps late at tt, and the pending list suspected the load of the mask flops on mid 6. That cannot be the cause, because phase_select gives every mid from 2 to 11 the same first inverter (a dummy, or the clock inverter on mid 6) and one window input. The loads that did differ were inside delay_line. Sense 0 and sense 10 drove two inverters each, sense 1 one, sense 7 the data input of the guard flip-flop and the rest nothing, while tap 0 and mid 1 drove no selector input at all.

Every sense output now drives two inverters (the guard takes tap 7 through two inverters of its own), and tap 0 and mid 1 carry the selector's window input and mid inverter. The wave along the line stayed. These are the locked tap offsets from the dll bench, in ps, with the line otherwise as in the dll-gate-line-settling note:

| Tap | tt | ss | ff | ss -40 C | ff 125 C 1.71 V |
|---|---|---|---|---|---|
| 1 | -16.8 | -13.3 | -20.6 | -13.8 | -23.4 |
| 2 | -19.4 | -20.2 | -15.4 | -11.2 | -37.5 |
| 3 | -14.7 | -20.9 | -0.7 | -3.2 | -29.9 |
| 4 | -4.6 | -17.1 | 16.1 | -0.5 | -20.2 |
| 5 | -6.9 | -8.1 | 16.3 | -0.8 | -11.0 |
| 6 | -18.1 | -12.2 | -3.8 | -5.0 | -25.9 |
| 7 | -20.9 | -17.6 | -2.0 | -3.9 | -41.0 |
| 8 | -14.6 | -14.5 | 16.6 | -0.4 | -32.9 |
| 9 | -9.2 | -11.2 | 26.4 | 1.6 | -21.0 |
| 10 | -12.5 | -10.1 | 19.9 | -7.0 | -20.8 |
| peak to peak | 16.3 | 12.8 | 47.0 | 15.4 | 30.0 |

At ff the lock rests on the later code of its pair, with tap 10 one 22.7 ps step late, so its column carries a ramp of about 2 ps a tap on top of the wave. The offsets repeat every five stages, which is 10 ns or half a reference period, at every condition. A fault in one stage's load would show as a single step, so the wave points at something that follows the reference edges, such as the gate-line disturbance of the input stage, whose first inverter sees the sharp reference edge instead of a starved ramp. We have not confirmed a source, and the spread misses the 8 ps that the line's budget allows at every condition. The wave is not numerical. A scratch run held at the tt lock code (13/102) for five cycles gives the same offsets with a 20 ps maximum step as with the bench's former 50 ps, within 4.5 ps on taps 1 and 2 and under 3 ps elsewhere. The table comes from the bench at 50 ps. At its present 20 ps step the ff lock rests on the earlier code of its pair (13/143, tap 10 20.8 ps early), and the other conditions move as the dll-bench-time note lists.

Tap 10 also carries the arbiter's own offset. The bench reads "late" with tap 10 up to 3 ps early at ss and ss -40 C, and flips between 3 and 10 ps early.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), in single runs of the dll bench at the condition named and in the scratch runs named above.
