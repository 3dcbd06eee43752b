# Delay-line DAC weights set by width were not binary

The first DAC scaled each bit by transistor width at a fixed length. In a DC operating-point sweep of the delay_line at tt (scratch deck with the bench's sources), the coarse bits came out as 1.9, 3.9, 8.4 and 18.3 uA and the fine bits as 1168, 537, 236 and 101 nA, with fine bit 3 larger than fine bit 4. The sky130 models bin by device width and length, so devices of different W sit in different bins and do not scale linearly.

We now build every weight from one unit device. Upper bits are parallel copies (`mult` and `m` on the instance), and the lower fine bits are series stacks of a W=2 L=16 unit, since L=32 has no model bin. The same sweep then gave 2.12, 4.24, 8.47 and 16.96 uA for coarse and a clean halving from 1697 nA down to 13.4 nA for fine. The coarse tails also had to stay saturated, which took a wider summing diode (W=16) to lift the sum node.
