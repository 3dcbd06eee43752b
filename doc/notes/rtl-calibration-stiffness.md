# Calibration stiffness check

The fitted pull has a strong stable zero (slope 0.43 to 0.57) and a weak one 360 to 380 ps later (slope 0.005 to 0.02). At either, the settled TDC sign changes across the zero and both confirmations pass, so the trim search alone cannot tell them apart. The ring's response within a cycle can. At the strong zero the ring follows a moved pulse almost entirely within one cycle of ten pulses, and at the weak zero it follows about a tenth.

## Check

After both confirmations, the trim toggles 8 codes either side of the result every cycle for 2 + 32 cycles. Each TDC value is added when the toggle three edges earlier was late and subtracted when it was early. The sum must reach 40 half LSB, 0.625 LSB a cycle. Otherwise, and wherever a confirmation fails or the coarse search reaches a rail, the search restarts 64 codes from where it ended, toward mid-scale, with 16-code steps. After two restarts the calibration sets cal_fail.

The lag is that of the controller's pipeline. A trim loaded at one edge sets all ten pulses of that cycle, since the pulse generator's DAC reads the trim as each pulse passes. The divider edge at the next reference edge carries them, the PFD code is captured on the falling edge after it, and the value register loads on the edge after that. The toggle repeats every two cycles, so the sum tells only the lag's parity, and a wrong lag reverses its sign. The first form took a lag of four edges from the logic bench, and the model bench's cold starts at tt then refused every strong zero and never locked: in their co-simulation log the value swings +3 and -3 half LSB in step with the trim of the same row, the pipeline above. The logic bench's loop model had fixed the trim of windows 1 to 5 when it scheduled them, half a cycle early, which moved its parity by one. It now reads the trim at each tap edge.

The mid-rise TDC's smallest reading is half an LSB, so a value whose sign merely follows the toggle sums to exactly 32, under the 40 asked for. The plan's 0.75 LSB (48) refused the strong zero at one ss position of the logic bench's zero sweep once the loop model fired each pulse at its own time: the strong zero at ss summed 44 to 78 there, against 16 at most at the weak zero. Larger toggles fail at ss. At 10 codes (85 ps) the strong zero summed 0 to 36 at every ss position and at 12 codes (102 ps), tried with the earlier loop model, most ss positions failed the same way, since the ring no longer follows a step that size within the cycle.

## Results

Every figure here comes from the RTL around a behavioural loop (unit bench or logic bench, on the fits named in tests/cases/logic_corners.json), not from a schematic.

- Logic bench at d5f21ae: every calibration of the zero sweep (24 positions at each corner) and of the 24 weak-zero positions ends on the strong zero. The strong zero summed 44 to 128 and the weak zero -2 to 16. The note "Logic bench" has the figures.
- Logic bench, offset_300ps on the tt fit, with the loop model's earlier trim timing and the lag of four edges that matched it: the first search ended at trim 151 on the weak zero with a sum of 2, restarted at 87 and ended at 98 on the strong zero with a sum of 72, 0.9 ps from the zero-pull point. Without the check, in the logic bench at 90bc71e, the same case ended on the weak zero, 364 ps out.
- Model bench in the clean-clone sign-off run of 9d0a27a (Verilog-A model fitted to the schematic at each corner): the eight cold starts at each corner locked with the gain step and the stiffness check in the sequence, lock_time_us 23.58, 23.46 and 23.86 at tt, ss and ff, and the model's calibration ended -6.16, -1.49 and -10.84 ps from its ideal trim.
## A correction from the same values, withdrawn

The plain sum of the toggled values was tried as a sub-LSB correction of the result, with the correlated sum as the response to 8 codes. It is biased by the pull's unequal slopes on the two sides. In offset_300ps it read +24 half LSB at a result 0.9 ps from the zero and moved the trim 3 codes to -19.7 ps, so it is not in the RTL.

## Calibration residual

Thirteen of the logic bench's calibrations end on the strong zero but 15.4 to 20.8 ps from the zero-pull point, against the 15 ps that the plan gives the calibration residual. Three parts add up to it:

- The search ends within one code of where its averaged sign changes, 5.8 to 8.5 ps at the fits' trim LSB and 10 ps in trim_rail_10p0ps.
- The DLL's fine code alternates between the two codes either side of 20 ns every 32 cycles, which moves the mean pulse by 11.4 ps at tt, and each of the search's 16-value averages falls mostly on one code.
- The ring follows each pulse by about half, so the divider edge carries the last pulses before it more than the mean of the ten, and their path delays move the TDC's zero by 3 to 4 ps at tt.

The cold start on the tt fit used to read 18.1 ps early, but most of that was in the bench. Its injection error took the line at the instant of the check and the zero-pull point at zero offset, and its loop model fired every pulse at window 5's time (note "Logic bench"). With those mended it reads 4.7 ps.
