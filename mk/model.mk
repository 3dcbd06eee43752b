# BEHAVIOURAL MODEL
MODEL_VA := $(wildcard model/*.va)
MODEL_OSDI := $(patsubst model/%.va,build/model/%.osdi,$(MODEL_VA))

.PHONY: model-osdi model-loop
model-osdi: $(MODEL_OSDI)

build/model/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@

model-loop: $(MODEL_OSDI)
	python3 -m telsil.model --mode chaotic
	python3 -m telsil.model --mode off
