# Verilog-A baseband model

MODEL_MODULES := mixer_bb opamp_bb lnta_bb

.PHONY: model
model: $(MODEL_MODULES:%=build/model/%.osdi)

build/model/%.osdi: model/%.va | build/model
	openvaf $< -o $@

build/model:
	mkdir -p $@
