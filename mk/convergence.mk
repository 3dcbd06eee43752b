# LOOP BENCH AT HALF ITS MAXIMUM STEP, OUTSIDE SIGN-OFF
# make loop-convergence CORNER=tt
# The bench runs once more with every deck at half the one accuracy's 15 ps maximum step, in its own
# output folder, and the recipe prints its figures beside those of the normal run at the corner.
CONVERGENCE_OUT = build/signoff/loop-convergence

.PHONY: loop-convergence

loop-convergence:
	LOOP_MAX_STEP_PS=7.5 $(SIGNOFF) sim signoff/telsil.toml loop --corner $(CORNER) --out $(CONVERGENCE_OUT)
	$(PYTHON) -m telsil.convergence build/signoff/telsil.sim.loop/spec/loop/$(CORNER)/command.log \
		$(CONVERGENCE_OUT)/spec/loop/$(CORNER)/command.log
