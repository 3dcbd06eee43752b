# Controller failure paths

We built the controller's failure paths, ran them through the logic bench and the whole sign-off, and took them back out of the product because the loop bench's lock rows failed with them. They are back in with the gain step, at the normal gains (last section).

## What was built

- dll_fail after a second DLL search that ends with fine outside 16 to 239, with the walk at fine 192; band_fail when the band search ends at an end band with its preset clamped; a 250-cycle acquire time-out with one retry at normal gains, then one rerun of the band search.
- Raised acquire gains as Kp doubled and Ki quadrupled for at most 64 cycles. With the register's kp_shift of 3 the raised proportional gain reached 0.55 a cycle at the top of the 0.73 to 1.37 MHz Kdco bin with a 25 ps TDC LSB, against 0.35, so every gain bin was referred to 0.5 MHz a code instead of 1 MHz, which halves both gains at every Kdco (raised gain at most 0.28).
- At a trim rail, injection masked, trim to mid-scale and the whole calibration rerun; recalibration after mode off; tracking sums cleared on a mode change; both flags in STATUS.
- The calibration's coarse step at 16 codes, since 32 codes (219 ps at tt) stepped out of the fitted pull's lobe, which restores the ring only from about 260 ps early to 190 ps late of its zero, and the search then settled on the pull's weak second stable zero about 375 ps late.
- telsil_calibrate's tracking products formed serially, 2,291 generic cells against 5,189.
- Logic bench cases on the tt, ss and ff fits of the sign-off run of b2c9f52, at the six Kdco and TDC bin edges, an unreachable band, too short a line, trim rail ramps at a 5.9 and a 10 ps LSB, a coarse hop and a 5 mV supply step. With the calibration window at the residual's 15 ps, logic_bench held with 14 listed misses: six cases calibrated 18 to 19 ps out, six settled on the weak second zero, one ended 22 ps early and the droop case lost 73.9 ps.

## Why it was out

In the clean-clone sign-off run of 8735b16 with these changes, the model bench met lock_time at every corner (25.4, 19.7 and 20.4 us) and its spur rows, but the halved gains slowed the loop. The loop bench's settling run, which runs a fixed count of reference cycles, ended 111.7 ps off at tt and 100.3 ps at ss against 50 ps, and the transistor run counted three cycles at ss in which the integrator stepped the wrong way. Its phase error was 42.0 and 40.7 ps and its injection error 15.7 and 19.0 ps. The model bench's off-mode step at ss had not settled in its 60-cycle record either.

The failure paths go back in with gains that keep the loop's bandwidth, and with a settling run long enough for the loop it measures.

## Back in

The cause was the raised gain's bound applied to a closed loop, which forced every gain down. The raised gains now act only while the TDC is saturated, for at most 64 cycles, the bins are back at 1 MHz, and the gain step sets Kp for 0.10 a cycle after acquire (note "Loop gain step"). The settling run stops once injection has been on for twelve cycles (note "Loop start as the core does it"). The failure paths above are in the RTL unchanged, except the raised gains and the calibration, which now takes 16-code steps, a stiffness check and two restarts before cal_fail (note "Calibration stiffness check").

Every figure in this note comes from the RTL around the logic bench's loop model or from the sign-off run named, on the schematic.
