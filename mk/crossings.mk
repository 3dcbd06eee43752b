# BLOCK BENCHES AT THE CROSSINGS OF PASSIVES AGAINST TRANSISTORS
# make crossings CROSSING_BENCHES="tdc pulse"
CROSSING_BENCHES ?= bias dco output divider tdc dll pulse arbiter
CROSSING_SIM = $(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --samples 0 -j 2

.PHONY: crossings

# Supply and temperature are pinned to each crossing's own values, because the locked rows' sweeps
# (ss cold, ff hot at 1.71 V) would otherwise add two runs of the dco, dll and output benches at each.
crossings:
	@status=0; \
	$(CROSSING_SIM) --corner ss_low_rc --at temp=125 --at vdd=1.71 --out build/signoff/crossings.ss_low_rc || status=1; \
	$(CROSSING_SIM) --corner ff_high_rc --at temp=-40 --at vdd=1.89 --out build/signoff/crossings.ff_high_rc || status=1; \
	exit $$status
