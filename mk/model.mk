MODEL_BUILD = build/model
MODEL_OSDI = $(MODEL_BUILD)/livewake_ldo.osdi

.PHONY: model

# VERILOG-A MODEL
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/livewake_ldo.va
	mkdir -p $(MODEL_BUILD)
	openvaf $< -o $@
