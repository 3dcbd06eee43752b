PYTHON ?= python3
SIGNOFF ?= signoff
# every configuration, the locked limits files aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# The whole design's configuration prints as it runs. The cell configurations run beside it, each
# in its own build folder, and their output is printed once it has ended.
MAIN_CONFIG := signoff/telsil.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
RUN_CONFIGS = status=0; mkdir -p build/signoff; \
	for config in $(SIDE_CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/signoff/$$name.out build/signoff/$$name.status; \
	  { $(SIGNOFF) run $$config > build/signoff/$$name.out 2>&1; echo $$? > build/signoff/$$name.status; } & \
	done; \
	$(SIGNOFF) run $(MAIN_CONFIG) || status=1; \
	wait; \
	for config in $(SIDE_CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/signoff/$$name.out; \
	  [ "$$(cat build/signoff/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done

.PHONY: all setup build test pytest signoff pending clean

all: build

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test,plot]"

-include mk/*.mk

build: $(BUILD_TARGETS)

pytest:
	$(PYTHON) -m pytest -q tests

# The pending list is printed whatever the verdict.
test: build pytest $(TEST_TARGETS)
	@$(RUN_CONFIGS); $(MAKE) --no-print-directory pending; exit $$status

signoff: build
	@$(RUN_CONFIGS); exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

# BLOCK BENCHES OUTSIDE SIGN-OFF
# make bench-pulse CORNER=ss
CORNER ?= tt
bench-%:
	$(SIGNOFF) sim benches/blocks.toml $* --corner $(CORNER) --samples 0
