PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/telsil.toml

.PHONY: all setup build test pytest signoff pending clean

all: build

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test,plot]"

-include mk/*.mk

build: $(BUILD_TARGETS)

pytest:
	$(PYTHON) -m pytest -q tests

test: build pytest $(TEST_TARGETS)
	$(SIGNOFF) run $(CONFIG)
	@$(MAKE) --no-print-directory pending

signoff: build
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
