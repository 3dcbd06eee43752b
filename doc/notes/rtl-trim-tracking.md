# Trim tracking during a supply droop

The trim tracking compares the TDC value with the number of pulses ahead of each measured edge. Its first limit was a fixed covariance of 64 over 256 cycles. In the logic bench a 2.5% supply droop over 250 us then left the trim where it was while the pulse path drifted 37 ps, and the worst injection error reached 50.5 ps.

The covariance is zero where the pulses sit on the ring's mean position, not on the PFD's zero. While the supply ramps the DCO frequency, the type-II loop lags by the ramp over the integral gain, about 0.64 TDC LSB (22 ps) for 62.5 MHz over 250 us at ki_shift 8, and the tracking follows the lagging ring. The lag and the drift of the pulse path have the same sign in a droop, so the covariance stayed under the limit.

The same fixed limit could never move the trim in the periodic modes, where one dropped pulse in 64 cycles gives a covariance of a few units against 64. The limit is now an eighth of the pulse count's own spread over the window (its sum of squared deviations from the mean), which is 51 at the default chaotic density and about 8 in single-phase mode, and the periodic modes sum over 4,096 cycles instead of 256 so that they gather the same spread.

Results, all from the RTL around the behavioural model:

| Run | Result |
|---|---|
| droop of 2.5% over 500 us, chaotic (make logic-bench, commit 9aed6aa) | worst injection error 19.0 ps |
| droop of 2.5% over 250 us, chaotic (scratch copy of the droop case) | 51.1 ps, over the 50 ps line |
| pulse path 40 ps late, single-phase (make logic-bench, commit 9aed6aa) | trim back to 4.0 ps from the zero-pull point within eight windows |
| pulse path 40 ps late, all-phase (scratch copy) | no move over 30,000 cycles, error 44 to 52 ps |

The bench's droop case uses 500 us. A faster droop needs a larger integral gain in run mode or a tracking that corrects for the loop's lag. In all-phase mode the nine remaining pulses hold the ring where it was when one is dropped, so the covariance stays within its noise and the trim does not track. Neither is solved in the design.
