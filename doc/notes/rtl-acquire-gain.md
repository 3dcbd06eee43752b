# Acquire gains ringing against the loop latency

The first acquire step raised both PI gains four times (kp_shift and ki_shift less 2 and 4). In telsil_ctrl_tb, with a ring 3 MHz fast and the divider released 3 ns late, the loop never locked: the offset swung between +340 and -320 ps with a period of about eight cycles and the TDC saturated every few cycles, so the in-range count never reached 16 and the gains stayed raised.

The value reaches the fine code two edges after the PFD samples it, and the ring shows the new code at the next edge, so the loop has three cycles of latency. A proportional loop with three cycles of delay is stable only below a gain of about 0.45 a cycle, and kp_shift 1 gives 0.57 with a 35 ps LSB and 1 MHz a code. The raised gains are now kp_shift less 1 (0.29 a cycle) and ki_shift less 2. The same case then acquires in 176 cycles.

Every figure in this note comes from the RTL in the unit bench or logic bench it names, around that bench's behavioural loop model, not from a schematic.

## The 0.35 limit

Acquire now doubles Kp and quadruples Ki together for at most 64 cycles. The raised proportional loop gain must stay under 0.35 a cycle at the fastest Kdco of a gain bin and the smallest TDC LSB of 25 ps. With the gain bins as they were, it did not.

### Arithmetic

A fine step of Kdco moves the divider edge by T_ref Kdco / f0 a reference cycle, which is 20 ps per MHz at 20 ns and 1 GHz. The TDC value is in half LSB and a shift s gives 2^-s fine codes per half LSB, so Kp is 2^(1-s) fine codes per TDC LSB. The proportional loop gain a cycle is then

G = Kp x Kdco x 20 ps/MHz / LSB.

The band search bins Kdco by its count over 32 fine codes, 20.48 counts for 1 MHz a code. The top of each bin is 7, 14, 28 and 57 counts, which is 0.342, 0.684, 1.367 and 2.78 MHz. Each bin moves both shifts by one, so the product Kp x Kdco at a bin's top is the same in every bin.

With the register's kp_shift of 3 and the old adjustment of 0 for 15 to 28 counts, acquire ran Kp at 0.5 fine codes per LSB:

- G = 0.5 x 1.367 x 20 / 25 = 0.55 at the top of the bin, over the limit.
- G = 0.5 x 1.2 x 20 / 20 = 0.6 at 1.2 MHz and 20 ps, where the raised gains ring.

No Kp that is doubled in acquire from 0.25 fine codes per LSB can meet the limit there. So the bins now refer Kdco to 0.5 MHz a code instead of 1 MHz, and every adjustment is one higher: -1 up to 7 counts, 0 up to 14, +1 up to 28, +2 up to 57 and +3 above. The register values stay as they are.

| Kdco bin, MHz | Adjustment | Raised Kp, codes/LSB | G at the bin's top, 25 ps |
|---|---|---|---|
| up to 0.342 | -1 | 1.0 | 0.27 |
| 0.39 to 0.684 | 0 | 0.5 | 0.27 |
| 0.73 to 1.367 | +1 | 0.25 | 0.27 |
| 1.42 to 2.78 | +2 | 0.125 | 0.28 |
| 2.83 and above | +3 | 0.0625 | under 0.35 up to 7 MHz |

The margin to 0.35 is 28%, so a Kdco count that reads up to seven counts low in the top bin still stays under the limit. Ki is 2^-4 of Kp while raised and 2^-5 at normal gains, far below the 0.8 of Kp where the loop's one cycle of latency makes it ring.

### Effect

Both gains are half what they were at every Kdco. At the tt fit (0.81 MHz, 40.7 ps) the normal proportional gain is 0.05 a cycle and the raised one 0.10. The damping goes as Kp over the square root of Ki. Doubling Kp with four times Ki keeps it, and halving both lowers it by a factor of 0.71, to about 0.63 at tt from 0.9.

The model bench at tt (`signoff sim signoff/telsil.toml model --corner tt` at commit f73a738, Verilog-A model on the schematic fit) shows the cost. Acquire took 3.1 to 4.2 us in seven of the eight cold starts, against 2.1 to 2.6 us in the sign-off run of b2c9f52. The eighth (div2 1, DCO phase 0.25) timed out at 250 cycles and locked on the retry at normal gains, 9.2 us after the band search, so lock_time_us rose from 19.44 to 25.4 us, still inside 40 us. step_bandwidth_mhz fell from 1.39 to 0.82 MHz and step_off_settling_ns rose from 240 to 420 ns. The spur figures moved little: chaotic -45.68 dBc against -46.22, single -47.69 against -47.77, all-phase -39.68 against -43.03. A slower acquire that still meets the limit is the price of the 0.35 bound. Raising the time-out, or a raised Kp that stays under the bound with a lower register Kp in run mode, would win the margin back, and neither is built.

## After the gain step

The halved bins are out again. Since the raised gains act only while the TDC is saturated, where the loop runs open, the 0.35 bound no longer applies to any closed loop, and the bins refer Kdco to 1 MHz a code as before (-2 up to 7 counts, -1 up to 14, 0 up to 28, +1 up to 57, +2 above). They set the gains of acquire only, and the gain step then sets Kp for 0.10 a cycle from the measured loop gain (note "Loop gain step").
