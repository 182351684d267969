MODEL_BUILD = build/model
MODEL_OSDI = $(MODEL_BUILD)/livewake_ldo.osdi

.PHONY: model

# VERILOG-A MODEL
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/livewake_ldo.va
	mkdir -p $(MODEL_BUILD)
	openvaf $< -o $@

# TRIM YIELD, OUTSIDE CI
# The model bench at typical with 3000 mismatch samples in place of the 200 of CI.
TRIM_YIELD_SAMPLES ?= 3000
TRIM_YIELD_OUT = build/trim_yield

.PHONY: trim_yield
trim_yield: seq layout model
	mkdir -p $(TRIM_YIELD_OUT)
	MODEL_SAMPLES=$(TRIM_YIELD_SAMPLES) signoff sim $(CONFIG) model --corner tt --out $(TRIM_YIELD_OUT) 2>&1 | tee $(TRIM_YIELD_OUT).log
	@grep -q "^model tt: dvout_mv" $(TRIM_YIELD_OUT).log || { echo "the model bench gave no figures"; exit 1; }

# DUTY-CYCLED RECORDS, OUTSIDE CI
# A typical model bench run with two samples gives the parameters and the model's own code,
# then model/records.tcl runs the bursts with the sequencer in Icarus through d_cosim.
RECORDS_OUT = build/records
RECORDS_BURSTS ?= 30

.PHONY: records
records: seq layout model
	mkdir -p $(RECORDS_OUT)
	MODEL_SAMPLES=2 signoff sim $(CONFIG) model --corner tt --out $(RECORDS_OUT)/fit > $(RECORDS_OUT)/fit.log 2>&1 || { tail -20 $(RECORDS_OUT)/fit.log; exit 1; }
	$(SEQ_IVERILOG) -s ldo_seq_cosim -o $(RECORDS_OUT)/ldo_seq_cosim.vvp model/ldo_seq_cosim.sv rtl/ldo_seq.sv $(SEQ_KIT_MODELS)
	tclsh model/records.tcl $(RECORDS_OUT)/fit/spec/model/tt $(RECORDS_OUT)/ldo_seq_cosim.vvp $(RECORDS_OUT) $(RECORDS_BURSTS) > $(RECORDS_OUT).log 2>&1 || { cat $(RECORDS_OUT).log; exit 1; }
	cat $(RECORDS_OUT).log
