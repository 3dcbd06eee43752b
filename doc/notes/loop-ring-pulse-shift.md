# Ring run's pulse shift

The loop bench's ring run lets the controller inject over its last two cycles and compares each pulse's centre in the whole core with the path run's delay for its window. Until now that shift was added to the path delays before the model's calibration chose the trim.

## Failure

In the sign-off run of .ci/run on a clean clone of b2c9f52, the transistor run at ff locked about 33 ps early of the PFD's zero. Every measured cycle after the two 20 ps reference steps sat early of it or within 10 ps, so correction_errors had no late cycle to count and lock_correction printed no figure there. The injection's common error was -25.6 ps, and the settling run ended 25 to 33 ps early too.

The ring run had read +22.9 ps at ff from two pulses, so the calibration moved the trim from 112 to 107, 29 ps earlier at 5.8 ps a code. The locked run's own pulses then landed 25.6 ps early of the ideal centre, which puts the true shift of the whole core near -3 ps. The run of 5622963 showed the same at ff, +20.6 ps read and -15.2 ps of common error with the trim moved from 112 to 109, and locked with a single late cycle. At tt and ss the ring run read -1.3 and +4.9 ps.

## Cause

We have not shown the cause. The ring run's pulses land on a ring that injection has not pulled in yet, at whatever phase the free ring has there, while the locked run's pulses sit near the pull's zero. The ring's swing couples into the switch gate that the pulse drives, so a pulse's centre on inj may depend on where on the ring it lands, and two pulses at one phase would then not give the locked run's timing.

## Fix

The shift is still printed as core_path_shift_ps, but the path delays of the model's fit are the path runs' own. A loop bench run at ff with this change is recorded in doc/loop.md.
