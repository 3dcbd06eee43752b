# DCO edges seen up to a step late

With start_state corrected, a model deck at the default parameters put the DCO edge that starts the divider within 0.2 ps of its aim, but the first divider edge still came 3.5 ps late. The DCO bounded its step to half the time left to its next output edge, down to 3.5 ps, so the last step before an edge ended anywhere up to 3.5 ps past it. The adc_bridge has no interpolation and takes the crossing at the first time point past it, so every DCO edge reached the divider and the timing model 0 to 3.5 ps late.

The DCO now ends the step that crosses an edge 0.05 ps past it, and estimates the time to the edge from its present phase rate, pull included. The first divider edge then landed within 0.4 ps of its aim at the default parameters and with a 900 ps divider delay, from the run-mode wrapper and from the controller's. A 60-cycle chaotic run of make model-loop at 300 ps took 60,700 time points against 67,500 before, at the same CPU time.

The divider is still read from its observation DAC, whose 2 ps ramp gets no breakpoint. Away from a ref edge, where edge_guard does not hold the step down, the measured divider edge can read a few ps later than div_d. A start 300 ps late read 303.6 ps while div_d came within 0.1 ps of its aim.

## Rising edges only, not taken

We tried a step rule that bounds the step toward rising output edges only, since div2, the Johnson flops and d_fdiv clock on them and the spur runs read rising edges from the integrated phase. It split the time to the next rising edge, plus 0.05 ps, into equal steps of at most 100 ps (10 ps while a pulse is high), so the last step ended just past the edge and no step was rejected for its bound. OpenVAF 23.5 crashed on ceil() and on the conditional operator, so the rule used floor() + 1 and an if. The tests passed with it. All runs below are model runs with the placeholder parameters and cold start phase 0, with the old and new rule side by side on a loaded machine.

| Run | Old rule points (rejected), CPU s | New rule points (rejected), CPU s | Figures |
|---|---|---|---|
| 4 us cold start | 144,507 (79,193), 12.9 | 55,620 (3,038), 6.1 | same controller log |
| cold start to lock | 786,979 (394,786), 85.8 | 339,004 (5,850), 37.0 | locked at 19.00 and 19.48 us |
| calibration, 340 cycles | 247,376 (135,303) | 92,633 (2,585) | trim 255 in both |
| chaotic spur at trim 67 | 141,044 (77,097), 16.4 | 52,989 (1,198), 6.3 | -89.11 and -89.12 dBc |

In the spur run the adc_bridge saw each of 3,888 rising edges at most 0.0502 ps after it with the new rule, against 0.0504 ps with the old. The cold start fails the check. Both runs took the same steps at the same times up to calibrate at 14.16 us, but at 14.80 us the TDC read -13 in one and -15 in the other, and calibration then ended 24 reference cycles later. The DCO edges reach the divider within 0.05 ps under both rules, while ref_d is taken at the first time point past the reference's mid-level, up to 3.5 ps late under edge_guard. The reference edges therefore move with the step rule, and a skew at a TDC code boundary reads differently. A breakpoint just past the reference's mid-level would fix ref_d to the rule, and the step rule should be compared again after it.

The calibration and the spur above are not figures of a working loop. The calibration read -1 at every cycle and walked the trim to its rail, and the spur run's divider drifted 1.9 ns over its 193 cycles while the TDC read -1. A loop bench's tt fit, with its DLL line refitted through 12.14 ns at the walk's start code, gave the same rail under both rules. That loop bench run's own calibration deck settles near trim 137 with the DCO model it was built with, which had no held-offset pull. The same deck with the present DCO model, or with the one just before the edge margin, reads -1 throughout and rails. The model runs in the controller's wrapper therefore need their TDC path checked before any step rule is judged on calibration or spur figures.

Those runs used the held-offset form of the pull, which is now withdrawn (doc/notes/model-pull-hold.md). The rising-edge rule has not been compared on the present form.
