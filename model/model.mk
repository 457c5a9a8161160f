# Verilog-A model build rules
# Included by the top Makefile, which runs from the project root.

MODEL_BUILD := build/model

.PHONY: model

model: $(MODEL_BUILD)/tahr_ldo.osdi

# Compile the model for ngspice's OSDI loader
$(MODEL_BUILD)/tahr_ldo.osdi: model/tahr_ldo.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# Records on the model, outside CI: parameters from the model bench at tt
MODEL_RECORD_PARAMETERS := build/records/model-tt/spec/model/tt/tahr_ldo_fit.spice
.PHONY: model-parameters model-records model-psr model-loadsteps model-linestep

model-parameters: model
	signoff sim signoff/ldo.toml model --corner tt --out build/records/model-tt

$(MODEL_RECORD_PARAMETERS):
	$(MAKE) --no-print-directory model-parameters

model-records: model-psr model-loadsteps model-linestep

# supply rejection at 0.1 and 10 mA, 10 and 100 pF: doc/plots/model_psr.png
model-psr: model $(MODEL_RECORD_PARAMETERS)
	tclsh benches/model_records.tcl psr $(MODEL_RECORD_PARAMETERS)

# 0.1 to 1, 5 and 10 mA, edges of 100 ns to 10 us, 10 and 100 pF: doc/plots/model_loadsteps.png
model-loadsteps: model $(MODEL_RECORD_PARAMETERS)
	tclsh benches/model_records.tcl loadsteps $(MODEL_RECORD_PARAMETERS)

# 1.65 to 1.95 V and back in 1 us: doc/plots/model_linestep.png
model-linestep: model $(MODEL_RECORD_PARAMETERS)
	tclsh benches/model_records.tcl linestep $(MODEL_RECORD_PARAMETERS)
