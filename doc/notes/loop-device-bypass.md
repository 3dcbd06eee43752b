# Device bypass gave a false operating point

With `.options bypass=1` the loop bench's characterization decks at ff (1.89 V, -40 C) started from an operating point with pbias at 0.916 V and nbias at 0.653 V, where the bias cell alone sits at 0.479 V and 0.849 V. The transient then crept toward the real point over more than 40 ns, so the DCO's period ran from 1135 ps down to 782 ps within one run and the band search read nonsense (a ring set for 1.004 GHz ran at 1.099 GHz in the next deck).

Device bypass lets Newton skip the evaluation of a transistor whose terminal voltages moved little, and here it accepted a point that is not a solution. The same deck without bypass, with or without rshunt, lands on 0.479 V. Bypass saved only about 10% of the run time, so the bench no longer sets it.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
