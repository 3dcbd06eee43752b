# Calibration caught by the weak second zero

The fitted tt pull table of the sign-off run of b2c9f52 (schematic) has its main stable zero at 0 ps, unstable zeros near 190 ps late and 605 ps late, and a weak stable zero near 375 ps late between them, where the shift goes from +0.8 to -0.6 ps over about 110 ps. This is the second zero of the note "Second stable zero in the pull curve", which the series switch made weak but did not remove.

All-phase injection at the start trim snaps the ring to whichever stable zero holds the pulses, and the trim search then steers the divider to the PFD's zero there. A start whose pulses fall 190 to 605 ps late of the main zero, about 40% of the period, ends at the weak zero. The confirmations cannot tell the two apart, because even the weak zero holds the ring against the proportional path of a held integrator, and the divider reads the sign of its offset in every value.

In the logic bench at tt this happens in three ways:

- offset_300ps to offset_600ps: the pulse path 300 to 600 ps late puts the start in the weak zero's basin, and the calibration ends 364 to 384 ps from the main zero.
- trim_rail_5p9ps: the drift ramp reaches the rail and the recovery from mid-scale ends 325 ps out.
- trim_rail_10p0ps: at a 10 ps LSB the cold start ends 391 ps out, and the chaotic run later loses lock once during the ramp. The recovery at the rail then lands on the main zero, 6 ps out.

The model bench's calibration run at tt starts 80 ps early of the main zero, so it does not see the weak one.

The RTL cannot pick the main zero with what it measures today. Two ways out are a pulse generator whose pull has no stable zero in the half period where c is low, or a calibration that measures the pull's strength, for example by the size of the divider's move a few cycles after a trim step of about 100 ps, which is close to the step itself at the main zero and a small share of it at the weak one. Neither is built, so these cases stay in the logic bench as listed misses.

Every figure in this note comes from the RTL around the logic bench's loop model with the schematic fit of that run at tt.
