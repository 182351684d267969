CHOP_OUT := build/chop_residual
CHOP_SAMPLES ?= 30
CHOP_SEED ?= 1

.PHONY: chop_residual chop_corners

# CHOPPED RESIDUAL OVER MISMATCH, OUTSIDE CI
# chopmean at tt with mismatch samples, each with its own OTA offset and none added, then the
# mean and sigma of each chopper figure, read from the printout of every sample's run.
CHOP_FIGURES := residual_uv chop_mean_diff_mv static_phases_input_mv vbg_ripple_mv vdiv_ripple_mv ripple_mv ready_step_mv ready_error_mv

chop_residual: seq layout model
	mkdir -p $(CHOP_OUT)
	signoff sim $(CONFIG) chopmean --corner tt --samples $(CHOP_SAMPLES) --seed $(CHOP_SEED) -j 2 --out $(CHOP_OUT)/tt 2>&1 | tee $(CHOP_OUT)/tt.log
	@for figure in $(CHOP_FIGURES); do \
	  cat $(CHOP_OUT)/tt/spec/chopmean/tt_*sample_*/run.log | grep -E "(^|\.)$$figure = " | \
	    awk -v name=$$figure '{ n++; s += $$3; q += $$3*$$3; if (n == 1 || $$3 < lo) lo = $$3; if (n == 1 || $$3 > hi) hi = $$3 } \
	      END { if (n < 2) { print name ": fewer than two samples"; exit 1 } \
	            m = s/n; printf "%s: %d samples, mean %.4g, sigma %.4g, from %.4g to %.4g\n", name, n, m, sqrt((q - n*m*m)/(n - 1)), lo, hi }' || exit 1; \
	done | tee $(CHOP_OUT)/summary.txt

# THE SAME BENCH AT EVERY CORNER, NOMINAL PART WITH A 3-SIGMA OTA OFFSET
chop_corners: seq layout model
	mkdir -p $(CHOP_OUT)
	signoff sim $(CONFIG) chopmean --corner tt,ss_hot,ss_cold,ff_cold,sf_cold --samples 0 -j 2 --out $(CHOP_OUT)/corners 2>&1 | tee $(CHOP_OUT)/corners.log
