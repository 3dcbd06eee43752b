# The line runs faster as the supply rises

The dll bench held the line on an ideal supply. It now steps every supply and code level up by 10 mV at the lock code, reads tap 10 on the two full edges after the step, extrapolates the settling as its search does, and prints tap10_supply_ps_mv. An own row holds it within 3 ps/mV.

On the replica gate lines, before the resize in the random tap error note, single runs of the dll bench gave:

| Condition | tap10_supply_ps_mv |
|---|---|
| tt | -12.8 |
| ss | -17.4 |
| ff | -9.9 |
| ss -40 C 1.71 V | -24.6 |
| tt -40 C | -15.4 |

Tap 10 gets shorter as the supply rises, so the starve current grows faster than the swing that it has to cover. A stage's swing does not follow the supply. The falling half runs from the supply down to where the next pfet switch opens, which sits a fixed gate drive below the supply, and the rising half runs from ground up to where the next nfet switch opens. A starve current made to track the supply would therefore make the line more sensitive, not less.

Scratch transients at the tt lock code (13/102, shared gate lines) split the figure. With only the line's supply stepped by 5 mV, tap 10 moved -9.9 ps/mV, and with the bias on the same supply -12.9 ps/mV, so the bias adds about 3 ps/mV. In the operating point, a 5 mV step raises the ngate diode current by 0.20% and the pgate diode current by 0.23% (0.09% and 0.13% with the bias held), against the 0.32% that the delay moves. The rest comes from the starve devices themselves, whose drain voltage during each ramp follows the supply.

## After the matching resize

The resize in the random tap error note (section Wide switches at L 0.5 um) removed the MIM loads and scaled the starve devices and the DAC, and the figure improved a little but misses its row at every condition. Single runs of the dll bench on the line of commit 67bafa5 give:

| Condition | Lock (coarse/fine) | tap10_supply_ps_mv |
|---|---|---|
| tt | 13/96 | -9.5 |
| ss | 13/120 | -13.3 |
| ff | 12/219 | -6.7 |
| ss -40 C 1.71 V | 10/192 | -18.3 |
| ff 125 C 1.71 V | 14/157 | -10.7 |
| tt, 20 mismatch samples | 12 to 14 | -9.2 to -10.0 |

A scratch transient at the tt lock code with only the line's supply stepped by 5 mV gives -7.4 ps/mV, so the bias still adds about 2 ps/mV. With the mirrors from sum at L=1 instead of 0.5 (at the same W/L), that scratch run gave -6.8 ps/mV, so their output conductance is a small part, and most of the move comes from the starve stages themselves. We kept the short mirrors. No change to the line's circuit for the supply is built yet. The line needs a current that falls by about 0.05% a millivolt against its present rise, or a supply of its own that the chip's supply does not move. A filter alone does not reach the figure, since the row holds the static move at a fixed code.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), in single runs of the dll bench and in the scratch runs named above.
