# tdc bench time step

With a 50 ps maximum time step the tdc bench moved 14 of the 33 codes by one against the same deck at 20 ps (tt). Code 8 was no longer reached at 320 ps, and the LSB formula then read 14 ps from a missing end point.

The bench runs at 20 ps and prints tdc_lsb_ps only when codes 1 and 8 are both found on both sides. The 20 ps step costs about 9 s of CPU a skew point at tt (345 s for the whole bench).

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
