# First divider edge off its aim through the controller's wrapper

Runs that load their presets through the controller's wrapper put the first divider edge tens of ps off its aim, about +32 ps at ss, so replay_run ran the model twice and moved the second start by the first run's miss. start_state took the DCO to run at all-zero codes until the presets arrived and at f0 from then on. That holds for the run-mode wrapper but not for the controller's. Its wrapper resets the controller at 10 ps, which puts the band search's codes (band 16, or 15 when the codes slow the ring, and fine 64) on the DCO logic_delay later. The presets then load at 0.1 ns with fine at the integer part of the integrator, so the DCO runs off f0 by the fraction of a fine step until the first reference edge. At the default parameters the first edge came 18.4 ps early. start_state also left out the 1 ps of the DCO's adc_bridge.

start_state now integrates the DCO phase over the code steps that each wrapper gives before the first reference edge, and aims at the DCO edge one bridge delay before the divider's. At the default parameters and with a 900 ps divider delay, the DCO edge then lands within 0.2 ps of its aim from either wrapper, and replay_run makes one run.
