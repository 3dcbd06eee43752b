# Controller

telsil_ctrl (rtl/telsil_ctrl.sv) is the logic top of the chip, clocked by the reference. It holds the reset synchronizer, the register block, the TDC value, the PI filter, the DLL tracking, the calibration, the code generator and the sequencer that steps through them. The run-mode modules are those of the first landing (doc/notes/rtl-run-mode.md has their sign conventions and gains), and the TDC value now also flags whether it was read from a real falling edge, so the first edge after reset or a preset never counts as a small offset.

## Sequence

| Step | Code | Action | Leaves when |
|---|---|---|---|
| start | 0 | bias_en and dco_en high, divider held in reset | 50 cycles (1 us) |
| acquire | 3 | divider released on a reference edge, PI on with raised gains | within 2 LSB for 64 cycles at normal gains |
| calibrate | 4 | integrator held, all-phase injection, trim search | search done or failed |
| run | 5 | register mode, injection gate, hold and loss-of-lock monitor | 16 saturated cycles (back to acquire) |

Steps 1 (DLL) and 2 (band) are reserved for the DLL walk and the band search, which the sequencer does not run yet. Until then dll_lock and band_done are set as the start step ends, and the DLL tracks from its reset code.

In acquire the proportional gain is doubled (kp_shift less 1) and the integral gain raised four times (ki_shift less 2) until the TDC has read unsaturated values for 16 cycles in a row. The integrator keeps integrating the clamped value of a saturated TDC there. A time-out after 512 cycles reloads the integrator preset and starts the acquire step again.

## Run mode

- The mode register reaches the code generator only in run mode after a good calibration and with the injection on. A mode written earlier waits.
- The injection is off on entry from a preset start and after a loss of lock. It comes on one cycle after a valid TDC value is within the window, that is fewer than INJECTION_WINDOW ones in therm (2 by default, below 2 LSB or about 70 to 100 ps). The mask follows one edge later.
- With the injection on the integrator holds while the TDC is saturated. Sixteen saturated cycles in a row are a loss of lock: lock_lost is set (sticky, cleared by writing 1 to status bit 5), pll_lock drops, the injection goes off and the sequencer returns to acquire, which leads through calibrate back to run.

## Calibration

telsil_calibrate moves the trim on the sign of the summed TDC value while the integrator holds and all ten phases inject. A late divider (positive sum) means late pulses, so the trim moves down. This takes a larger trim code to be a later pulse, as in the model.

| Phase | Action |
|---|---|
| first | measure at the start trim (128) and note the sign |
| coarse | 32-LSB steps while the sign holds; a rail with no change fails |
| halving | steps of 16, 8, 4, 2 and 1 in the direction of each sign |
| confirm | the sign must read early 4 LSB below the result and late 4 LSB above |

Each measurement skips 8 cycles after the trim step and sums the next 16 values. The skip covers the ring following the pulses and the two registers ahead of the value. Sixteen values put the sum's resolution at a sixteenth of an LSB against a dither of about one LSB, and the worst search (4 coarse steps, 5 halving steps, 2 confirmations and the first reading, 12 measurements of 24 cycles) then takes 288 cycles, 5.8 us against the 6 us line. The result is within one trim LSB of the sign change. A failure sets cal_fail, returns the trim to the last centre or leaves it at the rail, keeps the mode off and lets the integer-N loop run on.

## Results

make rtl-test runs the unit benches. telsil_calibrate_tb places the zero-pull point of a behavioural injected ring at trim 100, 77.3, 128, 160.6, 20.2 and 231.5 with a seeded dither of one TDC LSB. Every search ends within one LSB of the point in 217 to 289 cycles, with no step over 32 LSB. A ring that never changes sign and a ring that moves against the trim both end in fail. telsil_ctrl_tb runs a cold start with a ring 3 MHz fast and the divider released 3 ns late (acquire 176 cycles, calibration 215 cycles, trim 109 against a zero-pull point of 109.25), the saturated hold, the injection gate from 200 ps and a calibration that fails because the pulses never pull.
