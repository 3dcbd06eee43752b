# lock_correction against a faulty lead

Under injection the ring follows the pulses whatever the PLL loop does, so the phase rows alone cannot tell a working loop from one whose TDC sign is wrong. lock_correction counts the cycles more than 10 ps from the PFD's own zero in which the integrator steps the wrong way, and needs counted cycles of both signs. Three deliberate faults in the whole core's netlist check that it fails a wrong lead. Each is a patch in benches/faults/ whose first lines say it is a deliberate test bug, and `make -j3 loop-faults CORNER=ss` runs the loop bench on a copy of the tree with each one applied. Only the whole-core runs (ring run and transistor run) carry the fault, since the patches touch telsil_core.spice, which the detector's characterization and the settling run do not use.

One run of each at ss, with the loop bench as it stood in attempt 4 of doc/notes/loop-two-run-attempts.md (bias held through the ring's start, ring run before the calibration, injection switched on by the controller, reference steps either side of the PFD's zero; schematic):

| Fault | phase_error_ps | late, early cycles counted | correction_errors |
|---|---|---|---|
| none (attempt 4 itself) | 42.4 | 1, 8 | 0 |
| lead_inverted: an inverter between the PFD's lead and the controller | 61.2 | 1, 8 | 9 |
| lead_low: the controller's lead input tied low | 42.2 | 1, 8 | 1 |
| lead_high: the controller's lead input tied high | 61.3 | 1, 8 | 8 |

The divider offsets of the faulty runs stay within a few ps of the good run's after the first step, since the pulses hold the ring, and lock_typical would pass for lead_low. lock_correction fails all three: the inverted lead steps the integrator the wrong way in every counted cycle, a lead tied low only in the late cycle and a lead tied high in every early one. That the late side has one counted cycle against eight early ones comes from the ring sitting 15 to 20 ps early of the PFD's zero in these runs, so only the second step's first cycle lands more than 10 ps late.

Every figure in this note comes from simulations of the schematic, in the runs named above; the bench's later changes (the preroll, the ring run's pulse timing and the cleared selector) were not rerun with the faults.
