# Calibration stiffness check

The fitted pull has a strong stable zero (slope 0.43 to 0.57) and a weak one 360 to 380 ps later (slope 0.005 to 0.02). At either, the settled TDC sign changes across the zero and both confirmations pass, so the trim search alone cannot tell them apart. The ring's response within a cycle can. At the strong zero the ring follows a moved pulse almost entirely within one cycle of ten pulses, and at the weak zero it follows about a tenth.

## Check

After both confirmations, the trim toggles 8 codes either side of the result every cycle for 2 + 32 cycles. Each TDC value is added when the toggle three edges earlier was late and subtracted when it was early. The sum must reach 48 half LSB, 0.75 LSB a cycle. Otherwise, and wherever a confirmation fails or the coarse search reaches a rail, the search restarts 64 codes from where it ended, toward mid-scale, with 16-code steps. After two restarts the calibration sets cal_fail.

The lag is that of the controller's pipeline. A trim loaded at one edge sets all ten pulses of that cycle, since the pulse generator's DAC reads the trim as each pulse passes. The divider edge at the next reference edge carries them, the PFD code is captured on the falling edge after it, and the value register loads on the edge after that. The toggle repeats every two cycles, so the sum tells only the lag's parity, and a wrong lag reverses its sign. The first form took a lag of four edges from the logic bench, and the model bench's cold starts at tt then refused every strong zero and never locked: in their co-simulation log the value swings +3 and -3 half LSB in step with the trim of the same row, the pipeline above. The logic bench's loop model had fixed the trim of windows 1 to 5 when it scheduled them, half a cycle early, which moved its parity by one. It now reads the trim at each tap edge.

The mid-rise TDC's smallest reading is half an LSB, so a value whose sign merely follows the toggle sums to exactly 32, under the 48 asked for.

## Results

Every figure here comes from the RTL around a behavioural loop (unit bench or logic bench, on the fits named in tests/cases/logic_corners.json), not from a schematic.

- Logic bench, offset_300ps on the tt fit, with the loop model's earlier trim timing and the lag of four edges that matched it: the first search ended at trim 151 on the weak zero with a sum of 2, restarted at 87 and ended at 98 on the strong zero with a sum of 72, 0.9 ps from the zero-pull point. Without the check, in the logic bench at 90bc71e, the same case ended on the weak zero, 364 ps out.
- Unit bench, a ring that follows a tenth of the step a cycle: refused at every restart and cal_fail after 828 cycles. A ring that never flips sets cal_fail after 457 cycles, having reached the rail three times.
- The plan's worst case of about 510 cycles with one restart holds in these runs. The zeros 85 and 108 codes from mid-scale take 348 and 372 cycles with no restart.

## A correction from the same values, withdrawn

The plain sum of the toggled values was tried as a sub-LSB correction of the result, with the correlated sum as the response to 8 codes. It is biased by the pull's unequal slopes on the two sides. In offset_300ps it read +24 half LSB at a result 0.9 ps from the zero and moved the trim 3 codes to -19.7 ps, so it is not in the RTL.

## Calibration residual

The cold start on the tt fit ends at trim 139, 18.1 ps early of the zero-pull point, against the 15 ps that the plan gives the calibration residual. The search is not the cause. The averaged TDC value is -14 half LSB over 16 values at trim 139 and +16 at trim 140, so the TDC's zero lies between those codes while the zero-pull point is at about 141.6. Nor is the spread of the ten phases: with every tap error and path delay of the tt fit set to their mean, the same cold start still ends at 139, 18.1 ps early. The cause of that offset between the TDC's zero and the zero-pull point in the loop model is not found yet.
