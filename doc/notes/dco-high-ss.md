# f_high at ss with the c-gated injection pair

## Cause

The c-gated series pair and its dummies added junction and gate load to every ring node, and the highest band at its fastest fine code fell to 1.065 GHz at ss, 1.71 V, 125 C (scratch sweep of the dco alone). Removing one group of loads at a time showed where the fixed load sits at band 0. The fine bank cost 15% of f_high, because an off fine bit still leaves its gate loads in series with the junctions of their floating node and switch. The band bank cost 6%, the injection pair and dummies 4%, and the 100 um header 3%.

## Fix

We halved the band and fine switches (0.21 um a unit capacitor, about 0.125 um a fine gate load, never under 0.42 um) and doubled the header to 200 um. The scratch sweep then gave 1.136 GHz at ss hot and 0.854 GHz for the lowest band at ff, 1.89 V, -40 C. The dco bench gave 1.139 GHz at ss and 0.854 GHz at ff cold, with the least overlap 31% at ss -40 C. The header drop at band 0 and tt fell from about 70 to 38 mV.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
