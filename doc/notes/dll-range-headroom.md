# The shortest code ran long at ss -40 C

With the starve devices of the dll-starve-area note, code 0 gave 22.0 ns at ss -40 C 1.71 V against the 16 ns that the range needs, while the longest code gave only 24.2 ns at ff 125 C 1.71 V. The operating point showed two mirrors out of saturation at ss -40 C. The sum node had fallen to 0.38 V, which squeezed the DAC tails, and pgate sat at 0.18 V, so its nmos sink ran in triode and the pfet starve current fell short.

We made these changes:
- The sum and dump diodes are now W=32 L=0.5, so sum sits near 0.46 V at ss -40 C with every tail on.
- The pgate sink and its copy diode are wide (W=120 and W=6 at L=1), so the sink stays saturated with pgate down to about 0.25 V.
- The base current is a smaller share of the DAC and the mirror from sum to the starve devices is larger, which widens the ratio between the shortest and longest code.

The range now holds at both ends (scratch transients of the line with the dll bench's sources and loads, three cycles at a fixed code):

| Condition | Code 0 | Longest code |
|---|---|---|
| ss -40 C 1.71 V | 15.6 ns | |
| ss 125 C 1.71 V | 15.4 ns | |
| ff 125 C 1.71 V | | 26.1 ns |
| tt | | 48.3 ns |
| ff -40 C 1.89 V | | 51 ns |

The margin at the short end is small (0.4 ns at ss -40 C). Widening it further would move every lock to a lower current, which makes the fine step larger (see the dll-fine-step note).

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), in the scratch runs named above.
