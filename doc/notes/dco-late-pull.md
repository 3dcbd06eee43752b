# Late side of the pull curve at the hot corners

## Cause

With the c-gated series pair, the late side of the pull curve peaks about 70 ps after the zero and then falls away, because c starts to fall about one stage after b rises and turns the series device off. At 125 C the edges are slower against the fixed 100 to 130 ps pulse, so the late lobe is narrower still. beta_late is a least-squares slope over 150 ps, so it reads 0.083 at ss, 0.050 at ff 1.71 V 125 C and 0.079 at tt 1.71 V 125 C, against 0.39 at ss -40 C (dco bench, each corner with its crossings). tt (0.196) and ff -40 C (0.185) sit just under 0.2, and beta_early runs from 0.27 to 0.56, over 0.5 at ff -40 C.

## Fix

Open. A wider c-gated device keeps the pair on further into c's fall but adds load to every node, and f_high at ss has only 9 MHz of margin over 1.13 GHz. The next step is to weigh a longer pulse at the hot corners against a c-gated device sized for the late side alone.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
