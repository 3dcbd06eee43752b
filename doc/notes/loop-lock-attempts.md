# Lock of the transistor loop at typical

The row lock_typical (largest reference to divider offset over the last ten reference cycles, at most 50 ps) is not met yet. Each attempt below is one run of the loop bench at tt on the schematic.

| Attempt | Change | Phase error (ps) | Injection error, worst phase (ps) | Common part (ps) |
|---|---|---|---|---|
| 1 | start 300 ps off, two settling cycles, trim from the plain mean of wrapped pulse delays | 154.2 | 354.4 | -294.2 |
| 2 | trim from the circular mean of the pulse delays | 107.0 | 124.2 | -56.7 |
| 3 | start 250 ps off, five settling cycles, fine preset trimmed by its own frequency | 59.4 | 54.4 | -20.1 |
| 4 | seven settling cycles, no device bypass (sign-off run of the CI clone) | 70.45 | 51.5 | +14.4 |

In attempt 1 the wrapped mean put the pulses 300 ps before the a/b crossing, where the c-gated switch has no pull, so the ring ran on the PI loop alone. From attempt 2 on, injection captures the ring within three or four cycles, as soon as the PI loop brings the offset within about 200 ps. The divider then holds 45 to 60 ps early in attempt 4 (-20 to -60 ps in attempt 3), a static error that the measured window includes.

These attempts put the static error down to the trim from characterization and to an integrator wound up while the TDC saturated. The second cause was wrong. A saturated value moves the integrator by about 0.07 fine LSB a cycle at ki_shift 8, far too little for 45 to 60 ps, and injection-timing figures taken against ring crossings that the pulses had already pulled hid how far the trim was off. The loop bench has since taken the two-run form with the controller's calibration (doc/loop.md), and the integrator holds while the TDC is saturated in run mode with injection on.

The attempts of the two-run form are in loop-two-run-attempts.md.
