# The starve gate lines settled too slowly for the search

Each starve gate line of the first cut carried about 4 to 5 pF behind a diode of 0.4 to 0.6 mS, and the dll bench took its decisions on the second edge after a code step. At ss, tap 10 on that edge was 81 ps short of its settled value, so the search locked late. The random tap error also needed about half its first-cut value, which adds starve gate area to the same lines.

The gate lines now run as follows:
- The ngate diode is five starve units and carries 12.8 times the DAC sum current, and the pgate diode is 2.6 starve units, so each diode carries 2.6 to 5 times the current of one starve device.
- pgate is fed from its own light copy of sum instead of from ngate, so its pole runs beside the ngate pole rather than behind it.
- The DAC runs at twice its former current with a sum diode of twice the width. With the larger gate-line mirrors, the sum node had become a third pole of about 5 ns.

The code-step bench (dll_step) steps fine from 128 to 64 one nanosecond after a reference edge, at the coarse code that puts fine 128 near 20 ns, and reads tap 10 on that edge and the six after it:

| Edge after the step | ss (coarse 12) | ss -40 C 1.71 V (coarse 8) |
|---|---|---|
| in flight | 292.6 ps | 113.0 ps |
| first full | 31.5 ps | 3.1 ps |
| second full | 7.9 ps | -2.0 ps |
| third full | 0.0 ps | -1.5 ps |
| size of the step | 518.4 ps | 298.6 ps |

At ss the first and second full edges give a time constant of 14.5 ns, and before the sum pole was removed it was 16.3 to 17.9 ns. At ss -40 C the lock current is higher and the step is over within the first full edge, with a tail of under 2 ps. A decision taken every fourth cycle, or on an edge within 3 ps of the one before it as the dll bench does, therefore reads a settled line.

The first full edge at ss is still 31.5 ps from its final value, against the 5 ps of the code-step check. Reaching 5 ps on that edge needs a time constant near 4 ns, about four times the gate-line current, which the line's 1.5 mW would not cover.

The line draws 1.40 mW at the tt lock (dll bench, averaged over the two measured cycles), 1.55 mW at ss, 1.36 mW at ff, 1.74 mW at ss -40 C and 1.20 mW at ff 125 C 1.71 V.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), in single runs of the dll_step and dll benches at the condition named.
