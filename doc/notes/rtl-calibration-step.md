# Calibration step out of the pull lobe

With the fitted tt model in the logic bench, the cold start calibrated the trim to 193 against a zero-pull trim of about 142, 352 ps late, and the chaotic run then held the pulses 366 ps from the zero. Of the twelve cold starts at tt, ten of them with the pulse path shifted, nine ended away from the zero, six of them 350 to 390 ps late, and so did all six cold starts at the Kdco and TDC bin edges.

The fitted pull table restores the ring only from about 260 ps early to 190 ps late of its zero. Beyond 190 ps late the pull changes sign, and it crosses zero once more near 375 ps with a slope of about -0.014 ps a ps, a weak second zero on the pulse's tail. The calibration started at trim 128 with the ring following the pulses (pulse 3 ps from the ring's zero, divider 94 ps early). Its first coarse step of 32 codes moved the pulses 219 ps later, out of the lobe, so the ring fell back to the weak zero, the sign held and the search settled there. The placeholder pull table of the first benches is linear over ±500 ps, so no case saw this.

The coarse step is now 16 codes: 110 ps at tt, 135 ps at ss (8.4 ps LSB), 93 ps at ff and 160 ps at a 10 ps LSB, each inside the lobe. The halving then takes 8, 4, 2 and 1 codes. The worst search grows from 12 to 13 measurements, 312 cycles or 6.2 us, since the zero can lie 85 codes from mid-scale at a 5.9 ps LSB.

The model bench's calibration run of the sign-off run of b2c9f52 at tt moved from 128 to 160 and back to 139, against an ideal of 139.6, so its ring followed the 219 ps step. Its start lay 80 ps early against 94 ps here, which leaves about 14 ps more margin, and it starts the trim search through the controller's wrapper, which presets the step register to 32.

Every figure in this note comes from the RTL around the logic bench's loop model with the schematic fit of that run at tt, except the model bench's, which come from its Verilog-A model.
