# BEHAVIOURAL MODEL
MODEL_VA := $(wildcard model/*.va)
MODEL_OSDI := $(patsubst model/%.va,build/model/%.osdi,$(MODEL_VA))
MODEL_START_ERRORS := 200 300 400
MODEL_STEP := 100

.PHONY: model-osdi model-loop model-step
model-osdi: $(MODEL_OSDI)

build/model/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@

model-loop: $(MODEL_OSDI)
	for error in $(MODEL_START_ERRORS); do \
	  python3 -m telsil.model --mode chaotic --start-error $$error || exit 1; \
	done
	python3 -m telsil.model --mode off --start-error 300

model-step: $(MODEL_OSDI)
	python3 -m telsil.model --mode off --step $(MODEL_STEP)
	python3 -m telsil.model --mode chaotic --step $(MODEL_STEP)

BUILD_TARGETS += model-osdi
