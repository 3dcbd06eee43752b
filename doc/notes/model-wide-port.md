# Cosimulation ports wider than 32 bits

A 42-bit output port in an Icarus module under d_cosim gave wrong bits in a scratch test deck (ngspice 45, not kept in the project): bits 41 and 0 never rose and bit 32 rose in their place. The ngspice Icarus shim keeps each port's value in one 32-bit word, so a port of more than 32 bits is silently corrupted. dout[41:0] of the loop wrapper is such a port.

The fix is to split the wrapper's outputs into ports of at most 32 bits in the same order (benches/cosim/telsil_loop_cosim.sv uses dout_high[9:0] and dout_low[31:0]). d_cosim concatenates the ports MSB first, so the SPICE instance line and the flat dout41 to dout0 order stay exactly as for a single port.
