# pfd_tdc sampler clock phases

The first TDC had alternating code widths of about 10 and 70 ps. The samplers take a falling tap through the nfet of their input gate and a rising tap through the pfet, and the two clock phases came from two inverters in series, so the nfet closed about 90 ps before the pfet. Even taps (falling) were cut off early and odd taps late. A 10 ps skew scan at tt (scratch deck) showed the codes pairing up.

The inverting phase now goes through an always-on transmission gate and an inverter, which matches the two-inverter true phase. The gate and the last inverter were sized in two more scans until the widths came within about 10 ps of each other at tt. A small mismatch remains and shows as codes of 30 and 40 ps in turn.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
