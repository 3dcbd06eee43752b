# DCO edges seen up to a step late

With start_state corrected, a model deck at the default parameters put the DCO edge that starts the divider within 0.2 ps of its aim, but the first divider edge still came 3.5 ps late. The DCO bounded its step to half the time left to its next output edge, down to 3.5 ps, so the last step before an edge ended anywhere up to 3.5 ps past it. The adc_bridge has no interpolation and takes the crossing at the first time point past it, so every DCO edge reached the divider and the timing model 0 to 3.5 ps late.

The DCO now ends the step that crosses an edge 0.05 ps past it, and estimates the time to the edge from its present phase rate, pull included. The first divider edge then landed within 0.4 ps of its aim at the default parameters and with a 900 ps divider delay, from the run-mode wrapper and from the controller's. A 60-cycle chaotic run of make model-loop at 300 ps took 60,700 time points against 67,500 before, at the same CPU time.

The divider is still read from its observation DAC, whose 2 ps ramp gets no breakpoint. Away from a ref edge, where edge_guard does not hold the step down, the measured divider edge can read a few ps later than div_d. A start 300 ps late read 303.6 ps while div_d came within 0.1 ps of its aim.
