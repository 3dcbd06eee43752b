# Lost cosimulation input next to an output

The first closed loop in off mode settled into an 80 ps limit cycle instead of locking. A trace in the timing model showed a missing ref edge every 17 cycles, each time the divider output (then computed inside the Verilator model) fell 0.2 ps before the ref input. d_cosim truncates the step at an output to the output time plus a third of its delay parameter, and an input that falls inside that margin is dropped. At lock the divider edge sits on the ref edge by design, so the loss recurred.

The divider moved to the XSPICE d_fdiv primitive, and the Verilator model now takes ref and the divider output as inputs and gives outputs only at fixed delays after ref (100 ps and more). The PFD also resolves the skew from the latest divider edge at a fixed time after ref, so a lost or extra divider edge costs one reading and no longer a pairing. Any new output of a cosimulated model must keep clear of its own inputs by more than a third of the instance's delay.
