# d_cosim hangs on a port wider than 32 bits

The cosim wrapper was first written with one 42-bit output vector. ngspice 45 with ivlng then hung in the first time step, with no message. We reduced it to a counter module with a single output port and found that 31 and 32 bits run, while 33 bits hang (scratch decks not kept in the project, ngspice 45). The Icarus shim keeps one 32-bit value word a port and shifts a 32-bit mask over the port's width, so no port can be wider than 32 bits.

The fix is in benches/cosim/telsil_loop_cosim.sv. The input stays one vector (din[12:0]) and the 42-bit output is declared as dout_high[9:0] (dout[41:32]) followed by dout_low[31:0] (dout[31:0]). The shim numbers bits across ports in declaration order, MSB first within each port, so a deck lists its output nodes exactly as it would for a single dout[41:0]. Verilator's vlnggen would see two output ports, which it may reorder, so a Verilator build needs its order checked before use. doc/notes/model-wide-port.md records the same limit, seen there as wrong bits rather than a hang.
