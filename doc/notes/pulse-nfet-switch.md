# pulse_gen: one-sided nfet load switch

## Cause
The first trim stage hung each unit capacitor (a pfet gate to vdd) behind a lone nfet switch. An nfet passes a rising edge only up to vdd less its threshold, so the load delayed the rising edge about three times as much as the falling one (10.7 ps against 3.2 ps a unit at tt, in a three-stage scratch chain). Over a full-scale code the 1 ns sel pulse would shrink by well over 1 ns and vanish before the pulse former. The same scratch run showed that `m` on a subcircuit instance holding kit devices is ignored, while `m` on the device line works.

## Fix
Each unit is now a transmission gate into a pair of gate capacitors, an nfet to vss and a pfet to vdd, so the load follows both edges rail to rail and the capacitance is close to symmetric about mid-supply. The unit step is then nearly corner-independent (6.8 ps at ff to 9.3 ps at ss with a 1.5/0.75 um driver). Groups are written as device-level multiples of one unit.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
