# Mismatch of the trim units

## Cause

pulse_gen_stage places its binary trim groups (bit7 with eight units, bit6 with four, bit5 with two) with `m` alone. The kit's mismatch terms read `mult`, not the instance multiplier, so each group drew the spread of one 0.42 um unit rather than of its whole area, and a sampled run overstated the step error of the upper trim bits.

## Fix

Each grouped switch and load device now carries `mult` beside `m`. Nominal runs do not change.
