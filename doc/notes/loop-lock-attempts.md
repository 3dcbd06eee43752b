# Lock of the transistor loop at typical

The row lock_typical (largest reference to divider offset over the last ten reference cycles, at most 50 ps) is not met yet. Each attempt below is one run of the loop bench at tt on the schematic.

| Attempt | Change | Phase error (ps) | Injection error, worst phase (ps) | Common part (ps) |
|---|---|---|---|---|
| 1 | start 300 ps off, two settling cycles, trim from the plain mean of wrapped pulse delays | 154.2 | 354.4 | -294.2 |
| 2 | trim from the circular mean of the pulse delays | 107.0 | 124.2 | -56.7 |
| 3 | start 250 ps off, five settling cycles, fine preset trimmed by its own frequency | 59.4 | 54.4 | -20.1 |
| 4 | seven settling cycles, no device bypass (sign-off run of the CI clone) | 70.45 | 51.5 | +14.4 |

In attempt 1 the wrapped mean put the pulses 300 ps before the a/b crossing, where the c-gated switch has no pull, so the ring ran on the PI loop alone. From attempt 2 on, injection captures the ring within three or four cycles, as soon as the PI loop brings the offset within about 200 ps. The divider then holds 45 to 60 ps early in attempt 4 (-20 to -60 ps in attempt 3), a static error that the measured window includes.

We take two causes to be open. The trim comes from characterization runs of the blocks, not from calibration in the loop, and leaves a few tens of picoseconds of common error. The integrator winds up while the TDC saturates during the first cycles and then decays only slowly with ki_shift 8. The next step is the sequencer's calibration on the averaged TDC sign, run in the model and checked on transistors, and settling with injection off before it is switched on.
