PDK_ROOT ?= /opt/pdk
SEQ_BUILD ?= build
SEQ_LOGIC = $(SEQ_BUILD)/logic
SEQ_KIT_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
SEQ_KIT_MODELS = $(SEQ_KIT_VERILOG)/primitives.v $(SEQ_KIT_VERILOG)/sky130_fd_sc_hd.v
SEQ_IVERILOG = iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1

.PHONY: seq logic logic_gates

# SYNTHESIS AND NETLIST
seq: $(SEQ_BUILD)/ldo_seq.spice

$(SEQ_BUILD)/ldo_seq.json $(SEQ_BUILD)/ldo_seq.v &: rtl/ldo_seq.sv flow/synth_seq.tcl
	mkdir -p $(SEQ_BUILD)
	BUILD=$(SEQ_BUILD) PDK_ROOT=$(PDK_ROOT) yosys -q -l $(SEQ_BUILD)/ldo_seq_synth.log -c flow/synth_seq.tcl

$(SEQ_BUILD)/ldo_seq.spice: $(SEQ_BUILD)/ldo_seq.json flow/seq_spice.tcl
	PDK_ROOT=$(PDK_ROOT) tclsh flow/seq_spice.tcl $< $@

# ICARUS TESTBENCHES
# A bench must run to its end and print its count, which signoff judges. A count above zero
# exits cleanly, because a failed command reads as a crashed run and not as a missed row.
define seq_run_bench
	vvp -n $(1) > $(2) || { cat $(2); echo "$(1) stopped with an error"; exit 1; }
	cat $(2)
	grep -Eq '^$(3) = [0-9]+$$' $(2) || { echo "$(1) printed no $(3) count"; exit 1; }
endef

$(SEQ_LOGIC)/%.rtl.vvp: tb/%.sv rtl/ldo_seq.sv
	mkdir -p $(SEQ_LOGIC)
	$(SEQ_IVERILOG) -s $* -o $@ $^ $(SEQ_KIT_MODELS)

$(SEQ_LOGIC)/%.gates.vvp: tb/%.sv $(SEQ_BUILD)/ldo_seq.v
	mkdir -p $(SEQ_LOGIC)
	$(SEQ_IVERILOG) -DGATE_LEVEL -s $* -o $@ $^ $(SEQ_KIT_MODELS)

logic: $(SEQ_LOGIC)/ldo_seq_tb.rtl.vvp $(SEQ_LOGIC)/ldo_seq_reset_tb.rtl.vvp
	$(call seq_run_bench,$(SEQ_LOGIC)/ldo_seq_tb.rtl.vvp,$(SEQ_LOGIC)/ldo_seq_tb.rtl.log,failures)
	$(call seq_run_bench,$(SEQ_LOGIC)/ldo_seq_reset_tb.rtl.vvp,$(SEQ_LOGIC)/ldo_seq_reset_tb.rtl.log,unknown_outputs)

logic_gates: $(SEQ_LOGIC)/ldo_seq_tb.gates.vvp $(SEQ_LOGIC)/ldo_seq_reset_tb.gates.vvp
	$(call seq_run_bench,$(SEQ_LOGIC)/ldo_seq_tb.gates.vvp,$(SEQ_LOGIC)/ldo_seq_tb.gates.log,failures)
	$(call seq_run_bench,$(SEQ_LOGIC)/ldo_seq_reset_tb.gates.vvp,$(SEQ_LOGIC)/ldo_seq_reset_tb.gates.log,unknown_outputs)
