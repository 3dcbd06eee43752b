# BEHAVIOURAL MODEL
MODEL_VA := $(wildcard model/*.va)
MODEL_OSDI := $(patsubst model/%.va,build/model/%.osdi,$(MODEL_VA))
MODEL_START_ERRORS := 200 300 400
MODEL_STEP := 100

.PHONY: model-osdi model-loop model-step model-bench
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

# The model bench on parameters from an earlier loop bench run, while working on the model.
# make model-bench MODEL_PARAMETERS=build/signoff/telsil.sim.loop/spec/loop/tt/model_parameters.json
MODEL_PARAMETERS ?=
model-bench: $(MODEL_OSDI)
	@test -n "$(MODEL_PARAMETERS)" || { echo "model-bench needs MODEL_PARAMETERS"; exit 1; }
	python3 benches/model.py --parameters $(MODEL_PARAMETERS) --folder build/model/bench

BUILD_TARGETS += model-osdi
