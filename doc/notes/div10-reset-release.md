# div10 reset release

In the first div10 flop the asynchronous clear acted on the slave alone. While rst was high the master still followed d0, which is 1 in state 00000, so a release during the high half of clk let the slave pass that 1 at once. The first out edge then came with no clk edge at all instead of one. A sweep of the rst release over one clk period in steps of 100 ps (scratch deck on the divider bench circuit, tt) showed it: releases up to about 400 ps after a rising edge gave out 340 ps after rst fell, the rest waited for the next edge.

We now clear the master as well, with a NAND on its inverting node, so its keeper holds a 0 while clk is high. The same sweep gives exactly one clk rising edge from release to out at every phase, except when rst falls closer to an edge than the recovery time (between 105 and 205 ps at tt), where the count becomes two.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
