# Band coverage and the MIM corners

## Cause

With 1.7 um square band capacitors the lowest band still ran at 0.95 GHz at ff, 1.89 V, -40 C (scratch sweep with the cap_low parameters). The kit's cap_low and cap_high corners move the MIM area capacitance by about 11% and the edge term by 0.095 um, so a small unit capacitor spreads by over 50% between ss and ff. The fixed-code ratio between ff cold and ss hot is then 1.56 at band 0 but 1.87 at band 31, where the MIM load dominates.

## Fix

We grew the unit capacitor to 1.9 um square (about 8.4 fF at nominal). The dco bench then gave 0.816 GHz for the lowest band at ff cold and 1.106 GHz for the highest band at ss hot. The high end has almost no margin left, and a sixth band bit or a faster ring core is the next step if ss cold falls short.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
