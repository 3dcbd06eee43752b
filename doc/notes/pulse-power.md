# pulse_gen: power over budget at full trim

## Cause
At trim 255 in an all-phase train pulse_gen draws 1.49 mW at tt (1.39 mW at ss, 1.59 mW at ff) against 1 mW, averaged over the train from 13 to 33 ns in the pulse bench. Most of it is the switched trim capacitance, 255 units of transmission-gate junctions and gate capacitors swinging rail to rail at 500 MHz, plus sixteen stage drivers. phase_select stays near 0.08 mW.

## Fix
Not fixed yet. The range has margin (1.49 ns at ff against 1.2 ns), so a smaller unit capacitor with a narrower driver can trade some of it for switched charge. A larger cut needs a different trim structure, because the unit count and the full swing set the floor.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
