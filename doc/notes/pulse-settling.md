# pulse_gen: trim stages that did not settle

## Cause
The first chains did not recover between the 1 ns windows of an all-phase train. With eight stages of 16 units, minimum trim buffers and a 1 um driver nfet, a pulse inside the train came 25.6 ps earlier than an isolated one at tt (scratch pulse_gen bench, trim 255). The bit7 gate line bounced by 110 mV on each edge, and the chain's pulse shrank to 0.5 ns because the falling edge was faster than the rising one. With 32 units a stage and matched edges, the last stage at ss still never reached either rail between windows (47 mV low, 1.65 V high) and the train error was -107 ps.

## Fix
The trim is spread over sixteen stages of 16 units, which halves each node's transition. The driver's nfet is narrowed to 0.85 um so the two edges are delayed alike, and the bit7 to bit5 buffers are scaled with their gate load. In the same scratch bench the train error became +1.1 ps at tt and -1.1 ps at ss.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
