# The longest delay ran short when hot

With a base of W=2.2 L=2 (about 11 uA at tt), the longest code gave only 24.9 ns at ss 1.71 V 125 C, and the first dll runs locked there at coarse 14 of 15. The beta-multiplier current rises with temperature, so the hot corners need the least current. The shortest code, in contrast, was already near its limit at ss 1.71 V -40 C (14.4 ns against 16 ns).

We cut the base to W=1.6 L=2 and the whole coarse unit from L=12 to L=11. The current at code 0 then stays about the same while the longest delay grows. Scratch range runs (code 0, then every bit set) gave:

| Condition | Code 0 | Longest code |
|---|---|---|
| ss 1.71 V 125 C | 11.7 ns | 32.9 ns |
| ss 1.71 V -40 C | 14.5 ns | 58.3 ns |

The fine DAC was left alone, so it now spans about 1.47 coarse steps.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
