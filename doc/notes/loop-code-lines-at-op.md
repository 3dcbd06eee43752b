# Code lines low at the operating point

The first transistor run of the two-run bench started with the controller's codes already preset, yet its first injection windows came 1.7 to 1.8 ns apart instead of 2.0 ns, and the ring, pulled at offsets from -400 to +390 ps in the first cycle, slipped out of capture and drifted to 640 ps off within twelve cycles (loop bench at tt, schematic).

XSPICE's dac_bridge outputs sit at their low level at the operating point, whatever the d_cosim instance drives at time zero, so a printout of the code lines at time zero read 0 V on every DLL bit that the wrapper sets high at 0.1 ns. The operating point was therefore solved for DLL code zero, and the delay line's gate lines had to move to the preset's voltages with their own time constant after the run had begun.

Each code line now reaches its kit buffer through a B source that holds the preset level until 0.3 ns and follows the bridge from then on (cosim_controls in benches/loop.py). The wrapper's state is loaded at 0.1 ns, so the bridge already drives the same level when the hold ends.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
