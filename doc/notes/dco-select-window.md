# pulse_gen misses a short select pulse at ss

## Cause

The first pull sweep at ss found no injection pulse at all. In a scratch deck with pulse_gen alone at ss, 1.71 V, 125 C and trim 128, a 300 ps select pulse gave no output, while trims 0 and 64 gave 123 and 128 ps pulses. With a 1 ns select pulse, trim 128 gave a 119 ps pulse 3.67 ns after the select edge. The select window has to outlast part of pulse_gen's delay line at the long trims.

## Fix

The dco bench holds select high for 1 ns, which is the width the pulse bench drives too. We did not check the phase selector's own sel width against this limit, so the pulse_gen owner should state the shortest select pulse it accepts at each trim.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
