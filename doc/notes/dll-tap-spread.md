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

## Replica gate lines

The wave came from the line's length on the shared gate lines. Stage 0, the ten tap stages and the dummy half stage with its load put about 24 ns of switching on pgate and ngate in each 20 ns period, so for part of every half period three edges kicked the lines at once. Stage 0 and the two dummy halves now run on their own replica gate lines, each a fifth of the main mirror and diode, so the main lines carry exactly the ten tap stages.

Two more changes were needed before stage 1 matched the rest:
- The replica lines carry a fifth of the main lines' gate area, so stage 0 kicked its own line five times as hard as a tap stage kicks the main lines. Stage 1 then ran 6 ps fast at tt and 9 ps fast at ff 125 C 1.71 V. Gate capacitors bring each replica line to the main line's capacitance.
- Stage 0's mid carried no buffer, so its second half saw a sharper ramp than any tap stage. Stage 1 ran 5 ps fast at ss until mid 0 got a buffer like every other mid.

The dll bench now prints each stage's delay and tap_spread_ps, the peak-to-peak tap offset about the straight line from tap 0 to tap 10. The line takes out tap 10's own lock error, which is a fine step at most and has a budget of its own. An own row holds the spread to 5 ps at every corner.

| Condition | Shared lines | Replica lines | With capacitors | With capacitors and the mid 0 buffer |
|---|---|---|---|---|
| tt, 13/102 | 26.5 ps | 5.2 ps | 1.8 ps | |
| ss, 12/169 | | | 5.2 ps | 2.1 ps |
| ff 125 C 1.71 V, 15/148 | | 8.5 ps | 0.6 ps | |

These come from scratch transients of the line with the dll bench's sources and loads, held at the code named, and read on the fourth edge. In single runs of the dll bench with the replica lines and their capacitors but before the mid 0 buffer, tap_spread_ps read 1.98 ps at tt, 4.75 ps at ss, 1.99 ps at ff, 2.4 ps at ss -40 C 1.71 V and 2.05 ps at tt -40 C. The replica lines add about 0.16 mW (1.565 against 1.401 mW at tt).

After the resize in the random tap error note (section Wide switches at L 0.5 um), single runs of the dll bench on the line of commit 67bafa5 give tap_spread_ps of 1.72 ps at tt, 3.14 ps at ss, 1.75 ps at ff, 1.32 ps at ss -40 C 1.71 V and 3.10 ps at ff 125 C 1.71 V. The same measure taken from the printed tap offsets of the sign-off run of b2c9f52 gives 26.1, 18.6, 30.0, 20.7 and 32.1 ps.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), in single runs of the dll bench at the condition named and in the scratch runs named above.
