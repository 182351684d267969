TRIM_OUT := build/trim_macro
KIT_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SCHEMATIC_CELLS = cells/bias.spice cells/bg_ota.spice cells/ref_filter.spice cells/ea.spice cells/pass_stage.spice

.PHONY: test trim_pieces trim_macro drift

# TCLTEST CASES
test:
	tclsh tests/all.tcl

# PRODUCTION TRIM ON THE MACRO AT TT
# The deck pieces take signoff's form: the extracted core as the benches simulate it, the other
# blocks as schematics, and a header with the tt models.
trim_pieces: layout
	mkdir -p $(TRIM_OUT)
	signoff extract $(CONFIG) bg_core --to $(TRIM_OUT) --out $(TRIM_OUT)/extract
	printf '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n' > $(TRIM_OUT)/header.spice
	{ cat $(TRIM_OUT)/bg_core.spice; \
	  sed -n '/^\.subckt sky130_fd_sc_hd__conb_1 /,/^\.ends/p' $(KIT_CELLS); \
	  cat $(SCHEMATIC_CELLS); } > $(TRIM_OUT)/cells.spice

trim_macro: trim_pieces
	tclsh tcl/trim.tcl -header $(TRIM_OUT)/header.spice -netlist $(TRIM_OUT)/cells.spice \
	  -folder $(TRIM_OUT) -part tt_nominal

# DRIFT OF THE TRIMMED MACRO
# The production trim at tt, then its code from -40 to 125 C at 1.8 V and 1 mA, printed as the
# table that tcl/drift.tcl reads.
drift: trim_pieces
	tclsh tcl/trim.tcl -header $(TRIM_OUT)/header.spice -netlist $(TRIM_OUT)/cells.spice \
	  -folder $(TRIM_OUT)/drift -part tt_nominal -sweep 1
	tclsh tcl/drift.tcl $(TRIM_OUT)/drift/sweep.log vout_trim
