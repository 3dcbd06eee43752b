# Pull read at the live offset

The model's DCO read the pull table at the ring's live offset, which the pulse itself was moving. A pulse that advances the ring also moves the offset it is read at, so the model gave less than the table on the side that pulls a late ring in, and its slope through the zero fell short of the table's. On a free-running model DCO with a made-up asymmetric table and isolated pulses, six pulses between -420 and +360 ps missed the table by 10 to 32 ps. Pulses centred near -480 and -400 ps stopped the run with "Timestep too small" on the pull node, since the live offset crossed the table's jump at half a period during the pulse.

OpenVAF compiles cross, timer, transition, idtmod and absdelay but gives wrong results with them, so the hold could not be an event. Both DCO models now carry a second integrator for the held phase. Between pulses it follows the excess phase. Over a pulse it runs back at f0 in step with the pulse height, so the offset it gives stays at the unpulled ring's offset at the half-height rise plus half the pulse width, which is the pulse centre. Its catch-up with the pulled ring waits until inj has fallen below 2% of its height. The pull is applied in step with the pulse height, whose integral is the width at half height, so the shift lands once.

The same deck then gave every pulse's shift within 0.05 ps of the table at all nine offsets, for dco_phase and for dco_divider at a ratio of one. tests/test_model_pull.py runs it.
