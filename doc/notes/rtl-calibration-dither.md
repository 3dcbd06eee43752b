# Calibration confirmed on dither

With the pull scaled to zero no trim moves the ring, and the calibration must end in cal_fail. Once acquire ran its new gains, two cases ended in cal_done instead:

- the logic bench's calibration_fail case on the placeholder model, at trim 1;
- the calibration failure case of telsil_ctrl_tb with the 16-code coarse step, at trim 139. The search read sums of -2 and +4 half LSB (16 values each), took the change of sign between them for a zero, and both confirmations passed on the same dither.

The confirmations only looked at the sign of the sum, so any dither that leaned the right way twice passed. They now need a sum of at least 8 half LSB, a quarter LSB a value, early 4 codes below the result and late 4 codes above. A ring that follows the pulses reads the sign of its offset in nearly every value at 4 codes, since the mid-rise code is never zero, and the logic bench's cold starts confirm with sums of 16 on both sides. Both cases now end in cal_fail with the integer-N loop locked.

Every figure in this note comes from the RTL around the behavioural loop models of the two benches named, with their default parameters.
