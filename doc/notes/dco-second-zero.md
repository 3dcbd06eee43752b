# Second stable zero in the pull curve

## Cause

With a plain NMOS switch from a to b, the dco bench's pull sweep found two stable zeros at every corner. The main one sits 9 to 16 ps before the a/b crossing where a falls. A weak second one appears about 430 ps later, at the other a/b crossing (a rising, b falling), because shorting the two nodes there also speeds both edges and then slows them. The lobe peaks at only 1 to 3 ps at tt, but it crosses zero.

## Fix

We put a second NMOS in series with the switch, gated by c. Node c is high through the crossing where a falls and low through the other one, so the switch conducts only at the wanted crossing. The b-c and c-a dummies carry the same series pair, gated by a and b, so every node sees the same junction and gate load. With both devices at W=2.4 the tt pull sweep (scratch run of the dco bench's pull section, band 9, fine 73, pulse_gen at trim 128) gave the stable zero about 1 ps before the crossing, shifts near +40 ps at -130 ps and -30 ps at +100 ps (beta about 0.3 on both sides), and no point under 1 ps except at the zero. Across the half period where c is low the shift stays within -3 to +2 ps, and the coarse points there still change sign once more near +450 ps, so a finer sweep is needed to show whether a weak second zero survives.

The walking-pulse dco bench finds one stable zero at every corner except ff at -40 C, where shifts of +1.4 and -1.3 ps at offsets 15 ps apart near -380 ps count as a second one. A scratch run of the same bench at tt with 40 pulses 25 ps apart kept the half period where c is low within -0.6 and +1.5 ps. Its sign changes there stay under 1 ps, near +400 to +490 ps and -480 to -400 ps, so a very weak second zero within the measurement noise of about 0.5 ps cannot be ruled out.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
