# LOOP BENCH WITH A DETECTOR FAULT, OUTSIDE SIGN-OFF
# make -j3 loop-faults CORNER=ss
# Each patch in benches/faults/ goes into its own copy of the tracked tree under
# build/loop-faults/, and the loop bench runs there. The recipe prints the bench's correction
# figures and fails when the bench printed none.
LOOP_FAULTS := $(basename $(notdir $(wildcard benches/faults/*.patch)))
LOOP_FAULT_LOG = build/signoff/telsil.sim.loop/spec/loop/$(CORNER)/command.log

.PHONY: loop-faults

loop-faults: $(LOOP_FAULTS:%=loop-fault-%)

loop-fault-%: benches/faults/%.patch
	rm -rf build/loop-faults/$*
	mkdir -p build/loop-faults/$*
	git ls-files | rsync -a --files-from=- ./ build/loop-faults/$*/
	cd build/loop-faults/$* && patch -p1 < $(CURDIR)/$< && $(MAKE) --no-print-directory build
	-cd build/loop-faults/$* && PYTHONPATH=$(CURDIR)/build/loop-faults/$* \
		$(SIGNOFF) sim signoff/telsil.toml loop --corner $(CORNER) > loop.out 2>&1
	@echo "$*:"; grep -E "correction|phase_error_ps|inj_common|failed" build/loop-faults/$*/$(LOOP_FAULT_LOG)
	@grep -q "correction_late_cycles" build/loop-faults/$*/$(LOOP_FAULT_LOG)
