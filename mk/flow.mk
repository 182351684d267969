FLOW_HOME ?= /opt/orfs/flow
FLOW_BUILD := $(SEQ_BUILD)/flow
FLOW_FIGURES := $(CURDIR)/$(FLOW_BUILD)/figures.txt
FLOW_MAKE = env FLOW_FIGURES=$(FLOW_FIGURES) PDK_ROOT=$(PDK_ROOT) \
	$(MAKE) --no-print-directory -C $(FLOW_BUILD) -f $(FLOW_HOME)/Makefile \
	FLOW_HOME=$(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk

.PHONY: flow flow_test flow_png

# STOCK FLOW, THEN FIGURES
# The flow starts from an empty folder, so a failed step can never leave an old 6_final.odb.
flow: seq flow_test
	rm -rf $(FLOW_BUILD)
	mkdir -p $(FLOW_BUILD)
	$(FLOW_MAKE) > $(FLOW_BUILD)/flow.log 2>&1 || { tail -40 $(FLOW_BUILD)/flow.log; echo "the OpenROAD flow failed"; exit 1; }
	$(FLOW_MAKE) run RUN_LOG_NAME_STEM=7_report RUN_SCRIPT=$(CURDIR)/flow/flow_report.tcl > $(FLOW_BUILD)/report.log 2>&1 || { tail -40 $(FLOW_BUILD)/report.log; echo "flow/flow_report.tcl failed"; exit 1; }
	cat $(FLOW_FIGURES)

flow_test:
	tclsh tests/flow_figures.test > $(SEQ_BUILD)/flow_figures_test.log 2>&1 || { cat $(SEQ_BUILD)/flow_figures_test.log; exit 1; }

# PICTURE OF THE ROUTED BLOCK
flow_png: flow
	$(PYTHON_EXE) layout/plot.py $(FLOW_BUILD)/results/sky130hd/ldo_seq/base/6_final.gds doc/ldo_seq_layout.png
