# Band hop ahead of the fine code

The first band hop changed the band register on the edge that asked for the hop, while the integrator took the band step on the next edge and the fine code on the one after. In the logic bench's supply droop the DCO therefore ran one band step (12 MHz) away for two cycles at every hop, which put the ring about 480 ps off. With the injection on the integrator held on the saturated TDC, sixteen saturated cycles followed, and the controller flagged a loss of lock and went back through acquire and calibrate in the middle of the droop.

The band change now waits two edges in a small shift register, so the band and the compensated fine code reach the DCO on the same edge. telsil_ctrl_tb moves the integrator 50 codes up with the ring 50 MHz slower and checks one hop with the injection on and no loss of lock, and the droop case of the logic bench keeps its lock through five hops.

Every figure in this note comes from the RTL in the unit bench or logic bench it names, around that bench's behavioural loop model, not from a schematic.
