# Verilog-A model build rules
# Included by the top Makefile, which runs from the project root.

MODEL_BUILD := build/model

.PHONY: model

model: $(MODEL_BUILD)/tahr_ldo.osdi

# Compile the model for ngspice's OSDI loader
$(MODEL_BUILD)/tahr_ldo.osdi: model/tahr_ldo.va
	@mkdir -p $(@D)
	openvaf $< -o $@
