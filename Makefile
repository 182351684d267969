CONFIG := signoff/livewake_ldo.toml

.PHONY: all cells check burst clean

all: cells seq

include mk/seq.mk
include mk/crossings.mk

# bg_core.spice is typed out by its script and committed, so it must still match the script.
cells:
	tclsh cells/bg_core.tcl | diff - cells/bg_core.spice

# Only the last line of signoff run is the verdict, so the open items are printed first.
check: cells seq
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending
	signoff run $(CONFIG)

burst: seq
	signoff sim $(CONFIG) burst --corner tt

clean:
	rm -rf build
