# Loop gain step

The proportional loop gain a cycle is g = Kp Kdco Tref / (f0 Dtdc). The band search measures Kdco, but the TDC LSB follows the same drive current, so Kdco over the LSB is already about 0.020 MHz/ps at tt, ss and ff. A correction by the Kdco bin alone doubled the loop gain at ff (0.637 MHz a code, bin adjustment -1), and over the bin edges and TDC LSBs of 25 to 60 ps the bin's gains spread from 0.06 to 0.27 a cycle. The controller therefore measures the whole loop gain once acquire has locked, and sets Kp from it.

## Measurement

The gain step (STEP 6, between acquire and calibrate) holds the integrator and sets the proportional path to zero. It adds +D to the fine code, and the sigma-delta carries the fraction. The TDC count then climbs, and the step counts the cycles from the first value at count 2 to the first at count 5. It then adds -D and counts the cycles from the first value below count 5 to the first below count 2, on the same side of the zero. Both directions cover 3 LSB.

- D is a quarter fine code in the 1 MHz bin, doubled for each Kdco bin below and halved for each above. Every bin edge at TDC LSBs of 25 and 60 ps then counts 10 to 27 cycles a direction (unit bench telsil_gain_tb). With a quarter code everywhere, the slowest bin edge (0.34 MHz, 60 ps) took 619 cycles and timed out with a held frequency error of -0.01 LSB a cycle.
- The two counts are combined as a harmonic mean, that is, the two rates are averaged. A frequency error left by the held integrator speeds one direction and slows the other by the same rate, so it cancels.
- A pair whose counts differ by more than a quarter of their mean is taken once more.
- A direction that has not finished within 256 cycles ends the step with gain_fallback, and the Kdco bin's gains stay.

## Setting

For 0.10 a cycle, Kp = 0.05 D N / 3 fine codes per half LSB, with N the mean count. At a quarter code this is N / 240. The step forms N^2 2^16 / (120 2N) by a 32-cycle serial division. Its leading one gives the shift, and the next three bits, rounded, the mantissa, so Kp = (1 + m/8) 2^-shift. Shifts alone land up to 36% off at the bin edges, and the mantissa brings the rounding under 6.3%. The bin's adjustment is added back to the shift.

Ki is Kp over 32, the same ratio as the register defaults (kp_shift 3, ki_shift 8). The plan asks for Kp over 16. In a linear cycle model of the loop with two cycles of latency (a short NumPy calculation of the closed-loop response, not kept in the repository), Kp/16 at 0.10 a cycle gives a phase-step bandwidth of 1.67 MHz, against the 0.6 to 1.6 MHz of loop_bandwidth, and 1.96 MHz at the mantissa's worst rounding. Kp/32 gives 1.42 MHz, which agrees with the model bench's 1.45 MHz at tt in the sign-off run of f008333.

The set Kp and the mean count are readable in KP_SET and LOOP_GAIN. The loop then locks again in acquire at the set gains before the calibration.

## Raised gains

Acquire raises the gains (Kp doubled, Ki quadrupled) only while the TDC is saturated, where the loop slews open-loop, and for at most 64 cycles over an acquire and its retry. In range the normal gains act, so no raised gain ever closes the loop. The earlier form kept the gains raised until 16 cycles in range, which needed every gain halved to keep the raised gain under 0.35 a cycle, and that slowed the loop bench's settling run (note "Controller failure paths").

## Results

Every figure in the table comes from the RTL in a unit bench (make rtl-test at 9d0a27a), around a behavioural loop, not from a schematic.

| Case | Counts a direction | Kp | Set gain |
|---|---|---|---|
| telsil_ctrl_tb, 1 MHz, 35 ps | 20 | 11/8 2^-4 | 0.098 |
| telsil_gain_tb, bin edges 0.34, 0.68, 1.37 MHz at 25 ps | 10 to 11 | | 0.094 to 0.102 |
| telsil_gain_tb, the same at 60 ps | 26 to 27 | | 0.099 to 0.100 |

The wrapper's preset starts take Kp from the same arithmetic on the fitted values (telsil.model.loop_gain_setting, with the mean count that the fit gives). tests/test_model_gain.py runs the RTL gain step on the tt, ss and ff fits of the sign-off run named in tests/cases/logic_corners.json and checks that both give the same Kp. That Kp is 2^-3 at every corner. The proportional gain is then 0.099, 0.102 and 0.101 a cycle (telsil.model.proportional_gain on those fits, which come from the schematic), and ff's chip gain is the one that its benches apply.
