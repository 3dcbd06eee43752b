# pulse_gen: train error at ss and ff

## Cause
With phase_select driving sel and the real dco on inj, a pulse inside the all-phase train lands 14.8 ps earlier than the same window isolated at ss, and 6.2 ps earlier at ff, both at trim 255 (pulse bench). tt gives -1.3 ps and ss at -40 C gives -4.6 ps. The same pulse_gen driven by an ideal 1 ns sel through 300 ohm gave -1.1 ps at ss. The cause is not yet isolated The bench itself moved about 3 ps between two tt runs of the same circuit (see pulse-msb-carry.md), which is small against 15 ps. The suspects are a sel high time longer than 1 ns, which shortens the gap the trim stages settle in, and the last stages' nodes not reaching the rail at ss.

## Fix
Open. The next step is to print sel's high time and the last stage's low level at ss, then either shorten the pulse at the input of the chain or lighten each stage further.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
