# pulse_gen: flat step at the bit7 carry

## Cause
The pulse bench measures isolated pulses at trim 127 and 128. Their centres differed by only -0.7 to +2.4 ps over the five conditions (-0.36 ps at ss, -0.68 ps at ff with 125 C and 1.71 V), against a mean step of range/255 between 5.8 and 8.5 ps, which would make the code non-monotonic at the bit7 carry. A later tt run, with only comments changed in the netlists, gave 5.91 ps where the earlier one gave 2.24 ps, and its train error moved from -1.3 to -2.6 ps. The bench's 20 ps time step therefore leaves a few ps of numerical noise on each centre, as large as the effect being looked for.

## Fix
Open. The carry must be measured again with a finer time step (and tighter tolerances) before any device is resized. Until then trim_lsb_ps in the pulse bench is range/255, the 127 to 128 step is printed beside it as trim_step_128_ps, and neither is the largest step between adjacent codes.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
