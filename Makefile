CONFIG := signoff/livewake_ldo.toml

.PHONY: all cells check burst sim iq_blocks trim_sweep clean layout layout_png plots

all: cells seq layout model

include mk/seq.mk
include mk/crossings.mk
include mk/tcl.mk
include mk/flow.mk
include mk/model.mk
include mk/chop.mk

# bg_core.spice is typed out by its script and committed, so it must still match the script.
cells:
	tclsh cells/bg_core.tcl | diff - cells/bg_core.spice

# Only the last line of signoff run is the verdict, so the open items are printed first.
check: cells seq layout test model
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending
	signoff run signoff/bg_core.toml
	signoff run $(CONFIG)

# Magic exits cleanly even when the script stops on an error, so the GDS is the proof.
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# The GDS is drawn again only when its script changes, so that make targets started side by side
# do not redraw it under each other's simulations.
layout: build/layout/bg_core.gds

build/layout/bg_core.gds: layout/bg_core.tcl
	mkdir -p build
	rm -f $@
	$(MAGIC) layout/bg_core.tcl < /dev/null > build/bg_core_magic.log 2>&1
	@test -f $@ || { tail -20 build/bg_core_magic.log; echo "layout/bg_core.tcl stopped before writing $@"; exit 1; }

PYTHON_EXE ?= python3

layout_png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/bg_core.gds doc/bg_core.png

# DATASHEET CURVES
# The curves are read from the run folders of the last make check, and the noise curve from a
# signoff sim of the noise bench, which no row runs. matplotlib comes from PyPI into a virtual
# environment under build/, because the machine's Python lacks it.
PLOT_ENV = build/plotenv
PLOT_RUNS ?= build/signoff/livewake_ldo/spec build/signoff/livewake_ldo.sim.noise/spec

$(PLOT_ENV)/bin/python:
	python3 -m venv $(PLOT_ENV)
	$(PLOT_ENV)/bin/pip install -q matplotlib

plots: $(PLOT_ENV)/bin/python
	$(PLOT_ENV)/bin/python scripts/datasheet_plots.py doc $(PLOT_RUNS)

# ONE BENCH AT ONE CORNER
# A bench may simulate the drawn core, the sequencer's netlist or the model, so every target that
# simulates builds all three first.
BENCH ?= burst
CORNER ?= tt

sim: seq layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

burst: BENCH := burst
burst: CORNER := tt
burst: sim

# QUIESCENT CURRENT BY BLOCK, OUTSIDE CI
iq_blocks: BENCH := iq_blocks
iq_blocks: CORNER := tt
iq_blocks: sim

# TRIM STEP, ORDER AND RANGE, OUTSIDE CI
# trim27 with its code sweep, over the mismatch samples of both its rows
trim_sweep: seq layout model
	signoff sim $(CONFIG) trim27 --corner tt --at sweep=1 -j 2 --out build/trim_sweep

clean:
	rm -rf build
