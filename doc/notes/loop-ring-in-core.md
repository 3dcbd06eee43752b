# Ring frequency in the whole core

In the same failed transistor run the ring kept a period of 998.7 to 999.1 ps once the path had settled, 0.12% fast, although the oscillator run had put the integrator's fractional preset (46.55) at 1.000 GHz. With the TDC saturated the integrator held, as run mode with injection on requires, so nothing took the error up (loop bench at tt, schematic).

The oscillator run holds a static fine code and has no delay line on the bias cell's nbias, while the core dithers the fine code through the sigma-delta and loads the bias with the DLL's current DAC. Either can move the DCO by a fine LSB or two.

The transistor run is now preceded by a two-cycle run of the whole core with injection off at the settled codes. Each cycle's ring frequency and the fine code the controller drove in it give an estimate of the code for 1.000 GHz, and the transistor run's integrator starts from their mean (ring_run in benches/loop.py).

With the repaired delay line and the stronger injection device, the ring run at tt read periods near 998.0 ps in the whole core against 999.3 to 999.9 ps in the oscillator run at the same codes, about 3 fine LSB apart. Its first cycle also held a dip to 990 ps a few nanoseconds after the reference began, when the delay line starts to switch, which put the two-cycle mean that the bench uses at 64.99, where the second cycle alone gives about 63.1, so the transistor run at tt starts about 1.2 MHz slow. Taking the second cycle only, or a third cycle, is the next step; it was not run before this landing.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
