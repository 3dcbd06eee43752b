PYTHON ?= python3
SIGNOFF ?= signoff
# every configuration, the locked limits files aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN_CONFIGS = status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done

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
