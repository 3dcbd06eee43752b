# Four times the starve area made the line twice as fast

The random tap error needed roughly half its first-cut value, so we first gave both starve devices four times their area at the same W/L (pfet W=48 L=2, nfet W=16 L=4), with the gate-line diodes scaled to keep each starve current. In a scratch transient of the line with the dll bench's sources and phase_select load at tt, code 10/128, tap 10 came out at 10.2 ns against 20.5 ns for the first cut. Halving the starve current gave only 17.1 ns, so about 3.3 ns of the delay no longer followed the current. At ff 125 C 1.71 V the longest code reached only 16 to 19 ns, with uneven stages.

The cause is the channel charge of the starve devices. Between edges a starve device at the rail sits in triode with its drain at the rail, and that drain node carries about half of its gate capacitance (about 0.2 pF at 64 um2). When the switch closes, the output shares charge with the node and jumps most of the way to the next stage's threshold, so the delay follows the device size instead of its current.

Moving the starve devices to the output side of the switches failed the other way. The starve device of the idle half stays on and ties its large channel to the output, which must discharge it first, and tap 0 came out 37 ns after the reference edge at tt.

The matching now comes mostly from overdrive, with the starve devices back at the rails:

| Device | First cut | Now |
|---|---|---|
| nfet starve | W=8 L=2 (16 um2, W/L 4) | W=6 L=4.5 (27 um2, W/L 1.3) |
| pfet starve | W=24 L=1 (24 um2) | W=48 L=1 (48 um2), at 1.5 times the nfet current |
| MIM load | 3 x 3 um | 4 x 4 um |

The pfet runs at a higher current so that the rising half takes a smaller share of each stage's delay, since its overdrive is limited by the pgate headroom at ss -40 C. The larger MIM load keeps the shared charge a small part of the swing. The same scratch transient at tt then gave a delay that follows the code, and the longest code reaches 25.6 ns at ff 125 C 1.71 V.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), in the scratch runs named above.
