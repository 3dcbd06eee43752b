# Controller wrapper unknown at time zero

The first d_cosim wrapper of the controller passed rst_n straight to the controller for a cold start. In telsil_ctrl_cosim_tb, with rst_n low from time zero, every output of the cold-start instance stayed unknown, because a signal that starts low gives the asynchronous resets no falling edge.

The wrapper now holds the controller's reset high for 10 ps and low from 10 to 50 ps whatever rst_n does, and only then follows rst_n (or stays released for the presetting starts). The three instances of the wrapper bench are known before the first reference edge.

Every figure in this note comes from the RTL in the unit bench or logic bench it names, around that bench's behavioural loop model, not from a schematic.
