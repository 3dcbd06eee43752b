# DCO output duty on the first cut

## Cause

The first cut of the ring (PMOS W=30, NMOS W=15 in a stack with a W=38 foot) gave 44.0% duty at clk_out in the output bench at tt. Probing each node showed the ring itself at 46.3%, so the falling edges were about 0.64 of the rising edges in time. The foot device makes the pull-down stack stronger than a plain doubling suggests, and the buffers then added another 2% of the same sign.

## Fix

We widened the ring PMOS to 46 um and narrowed the input NMOS to 9 um, which put the ring nodes at 48.7% and clk_out at 50.8% at tt (output bench). The dco output PMOS went from 3 to 3.6 um and the clkbuf output PMOS from 20 to 23 um. The ss, ff and crossing runs of the same bench then gave 48.2% to 51.7%.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
