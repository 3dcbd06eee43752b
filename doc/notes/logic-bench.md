# Logic bench

The logic bench closes the controller's loops around a SystemVerilog rendering of the behavioural loop model and runs a fixed list of cases in Icarus. benches/logic.py reads the fitted model parameters of tt, ss and ff from tests/cases/logic_corners.json, which names the run they come from, and writes each corner's into a header in its own folder of the run folder. It compiles tests/rtl/telsil_logic_tb.sv with the loop model tests/rtl/telsil_loop_model.sv and the RTL once a corner. The bench also runs the reset test tests/rtl/telsil_ctrl_reset_tb.sv.

The controller is instantiated with no parameter override, as it ships. The header carries the code senses of the fit, and a case at each corner fails where they differ from the controller's defaults.

Four simulations run side by side: the whole case list on the tt fit, and for each corner its own part (the shipped controller's case, the cold start at its fit, the strong-zero sweep and, at ff, the drift into the bottom trim rail). The bench prints each case, each listed miss with its cause, `listed_misses`, `failures` (failing cases not listed), `reset_unknowns` and `bench_cpu_min`.

```
make logic-bench
python3 benches/logic.py      # in $SIGNOFF_DIR when set, else build/logic
```

A listed miss is a case that fails for a known cause in the design. It stays in the bench, prints FAIL and its cause, and does not count in `failures`. The list is LISTED_MISSES in benches/logic.py.

## Model

The loop model is event-driven, so no 1 GHz waveform is drawn.

- The DCO phase is linear between events, at f0 + kband (band - band_ref) + fine_sign kdco (fine - fine_ref) plus a shift set by the case. Codes reach it logic_delay after the edge. With the fitted values the DCO gets slower with both band and fine code, as the design's does.
- div2 rises at every even phase and clocks the Johnson counter, whose first stage is the divider output and rises on the first div2 edge after div_rst falls. div_state follows the counter, and the divider output is delayed by divider_delay.
- The PFD reads the latest divider edge tdc_delay after each reference edge. A divider edge more than half a period early, or none, reads as saturated with the divider late. The code is floor(|skew| / tdc_lsb) up to 8, with lead when the divider is late.
- The line's delay follows dll_delay_min + coarse dll_coarse_step + fine dll_fine_step with a first-order lag of 15 ns, scaled by the case's line change. Tap k is at tap0_delay + k/10 of the delay plus its own error. early compares tap 10 with the next tap 0, and guard samples tap 7 on that tap 0 at the case's duty.
- The mask is retimed at the end of window 5 and fires windows 6 to 10 of the cycle and 1 to 5 of the next. Each window has its own process, woken at its tap edge, which reads the trim then, as the DAC does, so windows 1 to 5 of the next cycle take the next cycle's trim. A pulse centre is at tap k + path delay + pulse_delay + trim trim_lsb + half the width, plus the case's shift. At each centre the ring's phase moves by the pull table at its offset from zero_phase, scaled by the case's pull. The table is copied into arrays once and searched by halving, which makes the bench about seven times faster on the fitted table's 60 points than the header's case functions.
- The pulses are not forked from a task. Icarus gives the children that an automatic task forks (join_none) the arguments of the task's last call, so up to 131ea6b every pulse fired at window 5's time with window 5's path delay.
- The weak zero's basin can be scaled on its own. benches/logic.py finds the table's zero crossings within half a period: the steeper stable zero is the strong one, the other the weak one, and the basin runs from the unstable zero late of the strong zero, through the wrap, to the one early of it. Both edges are zeros of the table, so the scaled pull stays continuous.

| Corner | Strong zero, ps | Weak zero, ps | Weak slope | Basin, ps |
|---|---|---|---|---|
| tt | -3.4 | 368.8 | 0.018 | 190.0 to 608.5 |
| ss | 2.5 | 381.8 | 0.005 | 169.6 to 509.6 |
| ff | -5.2 | 363.3 | 0.021 | 218.2 to 626.2 |

The injection error of a phase is measured against the reference's time base: its pulse centre against the zero-pull point on a ring whose divider edge sits at the PFD's zero. The zero-pull point is the pull table's own stable zero (the strong zero above, -3.43, +2.54 and -5.23 ps at tt, ss and ff), which the testbench prints as it starts. The mean over the ten phases is the calibration error, and the worst is the injection error. Both are read at one instant, with the line's delay taken as its mean over the last 64 reference cycles. The model's arbiter has no noise, so a locked DLL alternates its fine code between the two codes either side of 20 ns every 32 cycles, which moves the mean pulse by 11.4 ps at tt. The 64-cycle mean spans two such windows. Up to 131ea6b the testbench took the line's delay at the instant and the zero-pull point at zero offset, and together these made most of the -18.1 ps that cold_start_tt showed there.

The conditions of the ramp cases use our own coefficients, since the model has none: the ring moves -1 MHz a kelvin and +25 MHz a percent of supply, the line +66 ps a kelvin and -200 ps a percent, and the pulse path +0.5 ps a kelvin and -15 ps a percent.

## Cases

Every cold start runs the whole sequence from reset, the gain step included, with chaotic mode written at once. "As a cold start" means every step reached, locked and calibrated within 40 us, and a calibration error within 15 ps.

| Case | Condition | Checks |
|---|---|---|
| shipped_defaults_tt, shipped_defaults_ss, shipped_defaults_ff | the corner's fitted values, the controller with its parameter defaults | the fit's DCO fine and delay line senses equal the defaults, and a cold start locked within 40 us with dll_fail low |
| cold_start_tt, cold_start_ss, cold_start_ff | the corner's fitted values | as a cold start in the first acquire, set gain within 15% of 0.10 with no gain_fallback, injection error within 50 ps 200 cycles later |
| zero_sweep_tt_00 to zero_sweep_ff_23 | each corner's fit, pulse path later by k/24 of a ring period, k = 0 to 23 | as a cold start, which the weak zero fails since it lies outside the window |
| cold_start | ring 23 MHz fast | as a cold start, retries allowed |
| calibration_fail | pull scaled to zero | cal_fail, no mask and no injection for 100 cycles, TDC within 2 LSB in all of them |
| offset_300ps to offset_1200ps | pulse path 300 ps late, then 100 ps more in each of nine further cases | as a cold start |
| kdco_340khz_tdc_25ps to kdco_1370khz_tdc_60ps | the top of each gain bin, Kdco 0.34, 0.68 and 1.37 MHz, with TDC LSB 25 and 60 ps | as the corner cold starts |
| band_unreachable_slow, band_unreachable_fast | ring 500 MHz slow and 800 MHz fast | band_fail at the end band of the first search, loop open and the search running again for 20 us |
| dll_too_short | line a quarter short, 18.4 ns at its longest code | dll_fail, the DLL step kept for 20 us, no band search |
| trim_rail_5p9ps, trim_rail_10p0ps | trim LSB 5.9 and 10 ps, the pulse path drifting half a code every 300 cycles toward the nearer rail | the recovery calibrates from mid-scale, then locked and calibrated within 15 ps, no lock_lost and no return to acquire |
| trim_rail_bottom_ff | ff's fit, the same drift toward trim 0 | as the two above |
| weak_zero_tt_00 to weak_zero_tt_23 | tt's fit with the weak basin scaled to a slope of 0.01, the held integrator's fraction set to one half as each calibration starts, the pulse path later by k/24 of a period | never cal_done on the weak zero, and cal_fail or cal_done within 15 ps |
| weak_zero_tt_shown | the 24 positions above | the stiffness check rejected a zero in at least one position |
| dll_coarse_hop | line shortened by 10% over 20,000 cycles | at least one coarse hop, dll_lock held throughout, tap 10 within 50 ps, lock held |
| supply_step_5mv | supply step of 5 mV (line about 56 ps, ring about 7 MHz) | dll_lock held for 3,000 cycles and tap 10 within 50 ps at the end, with the PLL's lock printed |
| mode_off_drift | mode off, pulse path 40 ps late, mode chaotic again | recalibration with the tracking sums cleared, then within 15 ps |
| band_edge_high, band_edge_low | ring half a band step plus 0.3 MHz fast and less 0.2 MHz slow | as a cold start |
| duty_40, duty_60 | reference duty 40% and 60% | as a cold start |
| ramps | +40 K over 400 us, then the supply to +5% over 160 us and to -5% over 320 us, chaotic | DLL fine never on a rail, tap 10 within 50 ps of 20 ns |
| dll_rail | DLL fine forced to 0 until dll_lock drops | lock dropped after 64 cycles, relocked within 40 us with tap 10 within 50 ps |
| droop_chaotic | supply -2.5% over 500 us, chaotic | lock held, no band search, injection error within 50 ps |
| tracking_single | single-phase mode, pulse path 40 ps late after lock | locked, calibration error within 15 ps after eight 4,096-cycle windows |
| mode_writes | 40 register writes at seeded random cycles after lock, undefined values among them | outputs known, lock held, undefined values dropped, mask as the mode in the run step and all-phase in a recalibration |
| writes_gain_step, writes_calibrate_step | a cold start with register writes 0 to 2 cycles apart for as long as it is in the gain step or the calibrate step: mode, density, phase, seed, window and the read-only LOOP_GAIN and KP_SET | at least 4 and 20 writes inside the step, outputs known, mask off in the gain step and all-phase in calibrate, undefined values dropped, then locked and calibrated within 15 ps, set gain within 15%, KP_SET read back, mask as the last mode written |

The set gain is 2 (1 + m/8) 2^-s |kdco| Tref / (f0 tdc_lsb), with Tref 20 ns, the case's own Kdco and TDC LSB, and the mantissa m and shift s that the PI filter applies in the run step. After a good gain step those are kp_mantissa and kp_set_shift. After a fallback they are the Kdco bin's, so the printed gain is the one the loop runs at, and the fallback fails the case on its own.

The sweeps run from cold starts. A cold start costs about 0.2 CPU-seconds, and the 96 sweep cases together about 19, so a start from a shared locked state would save little and would hide the acquire and gain steps that set the state each calibration starts from.

In the weak-zero cases the fraction is set to 0x8000 in filter.integral on the cycle the calibration starts. With that fraction the sigma-delta flips the fine code every cycle in step with the stiffness check's toggle. Setting the fraction alone also moves the ring by up to half a fine code, and the proportional path then holds a steady TDC offset of one sign across the whole weak basin. The search then walks past the weak zero and the check never sees it, so the bench moves the ring's frequency back by kdco times the change of the fraction at the same time.

The calibration window is the 15 ps that the plan's injection budget gives the calibration residual. The search ends within one trim code (5.8 to 10 ps over the cases) of the point where its averaged TDC sign changes. That point moves with the DLL's dither (section "Model"), because the search averages 16 values while the fine code alternates every 32 cycles. The divider edge also follows the last pulses before it more than the mean of the ten, so their path delays move the TDC's zero by 3 to 4 ps (note "Calibration stiffness check", section "Calibration residual"). Where these take the result beyond 15 ps, the case is a listed miss.

## Results

The figures below come from the logic bench (benches/logic.py) on the tree of commit e13bb06, run on the schematic fits of the sign-off run of b2c9f52 (tests/cases/logic_corners.json). Every one of them comes from the RTL around the behavioural loop model. The run printed 141 cases, `listed_misses = 13`, `failures = 0`, `reset_unknowns = 0` and `bench_cpu_min = 2.25`. The figures of 131ea6b that they replace came from the model that fired every pulse at window 5's time and from the earlier injection error (section "Model").

Cold starts and gain:

| Case | Result | Time to run step, us | Calibration error, ps | Worst phase, ps | Gain step cycles | Kp mantissa, shift | Set gain |
|---|---|---|---|---|---|---|---|
| cold_start_tt | pass | 23.34 | 4.7 | 22.2 | 27 | 7, 4 | 0.093 |
| cold_start_ss | pass | 23.30 | -7.6 | 17.0 | 28 | 7, 4 | 0.096 |
| cold_start_ff | pass | 22.10 | 1.5 | 16.2 | 14 | 7, 4 | 0.095 |
| kdco_340khz_tdc_25ps | pass | 21.26 | 4.7 | 22.2 | 11 | 4, 3 | 0.102 |
| kdco_340khz_tdc_60ps | pass | 22.00 | 4.7 | 22.2 | 26 | 6, 2 | 0.099 |
| kdco_680khz_tdc_25ps | pass | 21.52 | -9.0 | 25.8 | 12 | 5, 4 | 0.111 |
| kdco_680khz_tdc_60ps | pass | 22.56 | 4.7 | 22.2 | 26 | 6, 3 | 0.099 |
| kdco_1370khz_tdc_25ps | pass | 21.94 | 4.7 | 22.2 | 11 | 4, 5 | 0.103 |
| kdco_1370khz_tdc_60ps | pass | 23.04 | -9.0 | 25.8 | 26 | 6, 4 | 0.100 |
| writes_gain_step | pass | | 4.7 | | 32 | 1, 3 | 0.112 |
| writes_calibrate_step | pass | | 4.7 | | 28 | 7, 4 | 0.093 |

Sweeps:

| Cases | Pass | Listed misses, calibration error | Calibration error of the rest, ps | Time to run step, us | Stiffness sums accepted, rejected (half LSB over 32 cycles) |
|---|---|---|---|---|---|
| zero_sweep_tt | 20 of 24 | 07 15.4, 08 15.9, 09 16.4, 20 16.3 ps | -9.5 to 8.0 | 23.32 to 29.46 | 64 to 96, and -2 to 8 in 10 positions |
| zero_sweep_ss | 24 of 24 | | -11.9 to 13.4 | 23.36 to 28.88 | 44 to 78, and 0 to 4 in 7 positions |
| zero_sweep_ff | 20 of 24 | 05 18.2, 09 20.8, 10 16.0, 16 16.4 ps | -2.7 to 14.0 | 21.88 to 28.96 | 72 to 96, and 2 to 8 in 9 positions |
| weak_zero_tt | 20 of 24 | 07 15.4, 08 15.9, 09 16.4, 20 16.3 ps | -7.9 to 8.0 | 23.32 to 29.46 | 64 to 96, and -2 to 16 in 10 positions |
| weak_zero_tt_shown | pass | | | | |

Every one of the 96 sweep calibrations ended cal_done on the strong zero, and none ended with cal_fail. In each of the 36 positions with a rejection, the stiffness check refused the first search and accepted the restart 64 codes toward mid-scale.

The stiffness check accepts a sum from 40 half LSB over its 32 cycles (0.625 LSB a cycle). The strong zero at ss sums as little as 44, so the 48 (0.75 LSB) first set left one ss position with cal_fail in a run on the corrected model, which was not kept. A toggle of 10 codes, tried in the same way and not kept, refused the strong zero at every ss position (sums 0 to 36), so the toggle stays at 8 codes.

The rest of the list:

| Case | Result | Time to run step, us | Calibration error, ps | Worst phase, ps |
|---|---|---|---|---|
| cold_start | pass | 23.52 | 4.7 | 22.2 |
| calibration_fail | pass | | | |
| offset_300ps to offset_1200ps | pass | 23.30 to 28.92 | -7.4 to 14.4 | 20.5 to 31.8 |
| band_unreachable_slow, band_unreachable_fast | pass | band_fail at 12.28 and 13.62 | | |
| dll_too_short | pass | dll_fail at 5.88 | | |
| trim_rail_5p9ps | pass | 24.32 | 0.0 before the ramp, 9.4 after the recovery | 17.4 |
| trim_rail_10p0ps | listed miss | 28.46 | 18.3 before the ramp, -2.7 after the recovery | 35.7 |
| trim_rail_bottom_ff | pass | 22.04 | 1.5 before the ramp, 12.6 after the recovery | 16.2 |
| dll_coarse_hop | pass | | | tap 10 within 45.7 |
| supply_step_5mv | pass | | | 108.2 |
| mode_off_drift | pass | | 3.6 after the recalibration | |
| band_edge_high, band_edge_low | pass | 22.72, 22.76 | -9.0 | 25.8 |
| duty_40, duty_60 | pass | 23.26, 23.34 | 4.7 | 22.2 |
| ramps | pass | | | tap 10 within 28.0 |
| dll_rail | pass | 21.96 to relock | | |
| droop_chaotic | pass | | 29.3 | 47.9 |
| tracking_single | pass | | 10.5 | |
| mode_writes | pass | | | |

- shipped_defaults_tt, _ss and _ff passed. Each fit has the controller's default senses, and the cold starts reached the run step at 23.12, 23.40 and 23.06 us with the DLL at coarse and fine 11/170, 12/170 and 12/180.
- Every cold start at the fitted values and at the bin edges locked in the first acquire, with no retry, and reached the run step in 21.26 to 23.40 us.
- No gain step fell back. The set gains at the fits and the bin edges lie between 0.093 and 0.111. The bin edges counted 11 to 12 cycles at 25 ps and 26 at 60 ps, close to the unit bench (note "Loop gain step"). kdco_680khz_tdc_25ps set the highest, 0.111 (10.5% over), from 12 cycles. The two writes cases, cold starts on the tt fit, set 0.112 and 0.093 from 32 and 28 cycles.
- kdco_340khz_tdc_60ps, which ended cal_fail at 131ea6b, calibrated to trim 141 as cold_start did. The bench does not print its stiffness sums.
- The trim rail recoveries took 455, 228 and 300 cycles from mid-scale, at 5.9 and 10 ps at tt and at ff's 5.8 ps, and none set lock_lost or went back to acquire. The stiffness check refused the recovery's first search at 5.9 ps (sum 8) and the cold start's first search at 10 ps (sum 0). Every restart was accepted.
- The band_fail cases ended their first search at band 0 and band 31 and kept the loop open. dll_too_short set dll_fail after 5.88 us and went on searching, with no band search.
- In dll_coarse_hop the DLL hopped twice, from 11 to 13, with a measured coarse step of 32 fine codes.
- In supply_step_5mv dll_lock held and tap 10 ended 16.8 ps from 20 ns, but the PLL set lock_lost. The bench's 25 MHz a percent puts a 7 MHz step on the ring.
- At the end of ramps the sequence was in the calibrate step. The case checks the DLL only, and its log does not show why the controller left the run step.
- In mode_off_drift the trim stood at 142 through mode off, 51.6 ps from the zero-pull point, and the recalibration took 229 cycles.
- droop_chaotic held lock with no band search, with a worst injection error of 47.9 ps (mean 29.3 ps, tap 10 -14.3 ps). tracking_single ended at trim 136, 10.5 ps from the zero-pull point.
- In writes_gain_step 33 writes landed inside the gain step and in writes_calibrate_step 56 inside the calibration. mode_writes took 11 of its checks inside a recalibration after a change from mode off.

The causes of the listed misses are LISTED_MISSES in benches/logic.py. All 13 are the calibration residual (section "Cases"), and they end 15.4 to 20.8 ps from the zero-pull point. trim_rail_10p0ps misses only through its cold start before the ramp, while its recovery met every check. The misses of 131ea6b with other causes (kdco_340khz_tdc_60ps, trim_rail_bottom_ff, tracking_single and droop_chaotic) pass in this run, as do cold_start_tt, offset_700ps, offset_1000ps, kdco_1370khz_tdc_25ps and duty_40. Of the sweep positions listed there, only zero_sweep_tt_20 is listed again.

## Checks of the bench

With the sign of the calibration's average inverted in a scratch copy of commit f3b4360 (not kept), the bench printed `failures = 20`: every case that calibrates failed, and only calibration_fail and dll_rail passed.

With the stiffness check's acceptance lowered to -400 half LSB in a scratch copy of the RTL of f72affd (not kept), the tt corner part and the tt list gave 39 failing cases: 10 of zero_sweep_tt's 24 and 10 of weak_zero_tt's 24 ended cal_done on the weak zero, and weak_zero_tt_shown failed.

The weak-zero sweep with the fraction set and the ring not moved back (an earlier form of the bench, not kept) ended on the strong zero in all 24 positions with no stiffness check rejecting anything, so it did not test the check. With the ring moved back, as in the bench, 9 positions showed the weak zero to the check, and the same sweep at the fitted weak slope of 0.018 (a scratch copy, not kept) showed it in 10.

The reset test counts an unknown bit on every output twice a cycle for 3,000 cycles after reset release. The reset test and every case run with fixed seeds.
