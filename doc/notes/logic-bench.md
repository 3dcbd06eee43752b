# Logic bench

The logic bench closes the controller's loops around a SystemVerilog rendering of the behavioural loop model and runs a fixed list of cases in one Icarus simulation. benches/logic.py writes the model's parameters from PARAMETERS in telsil/model.py into a header in its run folder, compiles tests/rtl/telsil_logic_tb.sv with the loop model tests/rtl/telsil_loop_model.sv and the RTL, runs it, and also runs the reset test tests/rtl/telsil_ctrl_reset_tb.sv. It prints each case, `failures` (failing cases), `reset_unknowns` and `bench_cpu_min`.

```
make logic-bench
python3 benches/logic.py      # in $SIGNOFF_DIR when set, else build/logic
```

## Model

The loop model is event-driven, so no 1 GHz waveform is drawn.

- The DCO phase is linear between events, at f0 + kband (band - band_ref) + fine_sign kdco (fine - fine_ref) plus a shift set by the case. Codes reach it logic_delay after the edge.
- div2 rises at every even phase and clocks the Johnson counter, whose first stage is the divider output and rises on the first div2 edge after div_rst falls. div_state follows the counter, and the divider output is delayed by divider_delay.
- The PFD reads the latest divider edge tdc_delay after each reference edge. A divider edge more than half a period early, or none, reads as saturated with the divider late. The code is floor(|skew| / tdc_lsb) up to 8, with lead when the divider is late.
- The line's delay follows dll_delay_min + coarse dll_coarse_step + fine dll_fine_step with a first-order lag of 15 ns, scaled by the case's line change. Tap k is at tap0_delay + k/10 of the delay plus its own error. early compares tap 10 with the next tap 0, and guard samples tap 7 on that tap 0 at the case's duty.
- The mask is retimed at the end of window 5 and fires windows 6 to 10 of the cycle and 1 to 5 of the next. A pulse centre is at tap k + path delay + pulse_delay + trim trim_lsb + half the width, plus the case's shift. At each centre the ring's phase moves by the pull table at its offset from zero_phase, scaled by the case's pull.

The injection error of a phase is measured against the reference's time base: its pulse centre against the point where the zero-pull offset falls on a ring whose divider edge sits at the PFD's zero. The mean over the ten phases is the calibration error, and the worst is the injection error.

The conditions of the ramp cases use our own coefficients, since the model has none: the ring moves -1 MHz a kelvin and +25 MHz a percent of supply, the line +66 ps a kelvin and -200 ps a percent, and the pulse path +0.5 ps a kelvin and -15 ps a percent.

## Cases

| Case | Condition | Checks |
|---|---|---|
| cold_start | ring 23 MHz fast, chaotic mode written at once | every step reached, locked and calibrated within 40 us, calibration within 15 ps, injection error within 50 ps 200 cycles later |
| calibration_fail | pull scaled to zero | cal_fail, no mask and no injection for 100 cycles, TDC within 2 LSB in all of them |
| offset_300ps to offset_1200ps | pulse path 300 ps late, then 100 ps more in each of nine further cases | as cold_start, each within 15 ps of the zero-pull point |
| kdco_0p3_tdc_60ps | Kdco 0.3 MHz, TDC LSB 60 ps, ring 8 MHz slow | as cold_start |
| band_edge_high, band_edge_low | ring 6.3 MHz fast and 5.8 MHz slow, half a band step from a centre and inside one count of the edge | as cold_start |
| duty_40, duty_60 | reference duty 40% and 60% | as cold_start |
| ramps | +40 K over 400 us, then the supply to +5% over 160 us and to -5% over 320 us, chaotic | DLL fine never on a rail, tap 10 within 50 ps of 20 ns |
| dll_rail | DLL fine forced to 0 until dll_lock drops | lock dropped after 64 cycles, relocked within 40 us with tap 10 within 50 ps |
| droop_chaotic | supply -2.5% over 500 us, chaotic | lock held, no band search, injection error within 50 ps |
| tracking_single | single-phase mode, pulse path 40 ps late after lock | locked, calibration error within 15 ps after eight 4,096-cycle windows |
| mode_writes | 40 register writes at seeded random cycles, undefined values among them | outputs known, lock held, undefined values dropped, mask as the mode |

## Results

make logic-bench at commit 9aed6aa, with the model's placeholder parameters of PARAMETERS. Every figure comes from the RTL around the behavioural model, none from a schematic.

| Case | Result | Time to run step, us | Calibration error, ps | Worst phase, ps |
|---|---|---|---|---|
| cold_start | pass | 18.82 | 12.0 | 12.0 |
| calibration_fail | pass | | | |
| offset_300ps | pass | 17.78 | 0.0 | 0.0 |
| offset_400ps | pass | 17.78 | 4.0 | 4.0 |
| offset_500ps | pass | 17.78 | 8.0 | 8.0 |
| offset_600ps | pass | 17.78 | 12.0 | 12.0 |
| offset_700ps | pass | 17.78 | 0.0 | 0.0 |
| offset_800ps | pass | 18.26 | -1.5 | 6.0 |
| offset_900ps | pass | 18.26 | 2.5 | 7.0 |
| offset_1000ps | pass | 18.74 | 4.0 | 4.0 |
| offset_1100ps | pass | 18.26 | 2.5 | 7.0 |
| offset_1200ps | pass | 18.26 | -9.5 | 14.0 |
| kdco_0p3_tdc_60ps | pass | 18.38 | 6.5 | 11.0 |
| band_edge_high | pass | 18.26 | -9.5 | 14.0 |
| band_edge_low | pass | 18.84 | -4.0 | 4.0 |
| duty_40 | pass | 18.26 | 6.5 | 11.0 |
| duty_60 | pass | 18.26 | 6.5 | 11.0 |
| ramps | pass | | | tap 10 within 15.8 |
| dll_rail | pass | 17.30 to relock | | |
| droop_chaotic | pass | | 14.1 | 19.0 |
| tracking_single | pass | | 4.0 | |
| mode_writes | pass | | | |

The run printed `failures = 0`, `reset_unknowns = 0` and `bench_cpu_min = 1.27`.

- In calibration_fail the search ran the trim to 255 without a sign change, set cal_fail and left the integer-N loop within 2 LSB.
- The Kdco case moved both gain shifts by -2 from the band search's count.
- In ramps the DLL ended at coarse 0, fine 92 and the DCO at band 26, with the run step kept.
- In droop_chaotic the band hopped from 16 to 18 with the injection on. The same droop over 250 us gives 51.1 ps, over the line (note "Trim tracking during a supply droop").

The calibration errors lie between -9.5 and +12 ps, within one and a half trim LSB (8 ps) of the zero-pull point, which is the search's resolution of one LSB plus the sigma-delta's dither on the averaged sign. The worst phase adds the DLL's own error of up to one fine code at tap 10.

## Checks of the bench

With the sign of the calibration's average inverted in a scratch copy of commit f3b4360 (not kept), the bench printed `failures = 20`: every case that calibrates failed, and only calibration_fail and dll_rail passed. The reset test counts an unknown bit on every output twice a cycle for 3,000 cycles after reset release. The reset test and every case run with fixed seeds.
