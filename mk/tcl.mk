.PHONY: test

# TCLTEST CASES
test:
	tclsh tests/all.tcl
