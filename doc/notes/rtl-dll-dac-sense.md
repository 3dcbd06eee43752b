# Delay line DAC sense

The controller shipped with FINE_GROWS_DELAY = 0, which maps a delay code d to DAC code 255 - d, and coarse c to 15 - c. The delay line's DAC removes a tail current for each set bit, so a larger code, coarse or fine, is a longer line at every corner. With the default the DLL walk started at the longest line, and the halving search ran away from the arbiter's zero to a rail twice, which set dll_fail. The sequencer stayed in the DLL step, so the band search, acquire and calibration never ran, and the controller as shipped never locked.

No bench saw it, because every bench set the sense itself. The model and loop benches passed FINE_GROWS_DELAY to the cosimulation wrappers from the sign of the fitted delay step, the logic bench took it from the same fit, and the controller unit bench set it to 1. The note "Run-mode loop logic" gave the opposite sense, read from the netlist's text and never simulated.

## Fix

- FINE_GROWS_DELAY defaults to 1 in telsil_ctrl, telsil_loop and telsil_dll_ctrl. FINE_SPEEDS_UP_WITH_CODE stays at its default of 0, which the DCO already needed.
- The cosimulation wrappers set neither sense, so the model and loop runs take the controller as it ships. The model fit fails at its corner where a fitted sense differs from the controller's defaults, which are read from rtl/telsil_ctrl.sv (tests/test_model_senses.py).
- The logic bench instantiates the controller with no override. Its shipped_defaults case at each corner checks the fit's senses against the defaults and requires a cold start to lock within 40 us with dll_fail low.
- The characterization's path runs had their controller's DCO fine sense set to speed up with code. They now run the shipped sense too, so over the run's six cycles the idle ring's fine code moves the other way.

## Runs

The logic bench figures below come from the RTL around the behavioural loop model on the schematic fits of b2c9f52 (tests/cases/logic_corners.json). The logic bench on 7a48a43, which added the shipped_defaults case to the old defaults, printed `failures = 127`. At tt, ss and ff the DLL search set dll_fail 5.88 us after reset with the code at 0/0, and every case that needs lock failed with it.

The logic bench on e13bb06, with the new defaults, printed `failures = 0` and the same 13 listed misses, at the same calibration errors (15.4 to 20.8 ps). shipped_defaults_tt, _ss and _ff reached the run step at 23.12, 23.40 and 23.06 us with the DLL at coarse and fine 11/170, 12/170 and 12/180. The tt list printed the same lines as on 3e0b7d8. The corner parts' cold starts now begin after the new case, so their start phase and their figures moved (note "Logic bench").

The model bench at tt (`signoff sim signoff/telsil.toml model --corner tt`) on e13bb06 and on 3e0b7d8 fitted the same parameters but for the path delays, which the path runs' fine sense moved by 0.08 to 0.15 ps, the trim LSB and the pulse width (124.48 against 124.51 ps), all fitted to the schematic. Lock time stayed at 23.58 us and the loop bandwidth at 1.37 MHz, while the chaotic spur moved from -44.22 to -44.03 dBc and the all-phase spur from -41.14 to -41.22 dBc (model).

The clean-clone sign-off run of cf18d2b, the first with the shipped senses in every bench, ended SIGNOFF OPEN with every failure on signoff/pending. Its loop's phase, settling and injection errors, counts, corrections and power (schematic) equal those of 9d0a27a at every corner, and so do the model's lock times (23.58, 23.46 and 23.86 us) and loop bandwidths (1.370, 1.438 and 1.328 MHz). The chaotic spur read -44.03, -49.07 and -42.44 dBc at tt, ss and ff, against -44.22, -49.05 and -42.68 there (model fitted to the schematic).
