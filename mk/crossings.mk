CROSSINGS_CONFIG := crossings/livewake_ldo_crossings.toml
CROSSINGS_OUT := build/crossings
CROSSINGS_CORNERS := x_ss_cold,x_ff_hot,x_ss_rlow_cold,x_ss_rlow_hot,x_ff_rhigh_cold,x_ff_rhigh_hot,x_sf_cold,x_sf_hot,x_fs_cold,x_fs_hot
CROSSINGS_HOT := x_ff_hot,x_ss_rlow_hot,x_ff_rhigh_hot,x_sf_hot,x_fs_hot
CROSSINGS_SIM = signoff sim $(CROSSINGS_CONFIG) -j 2 --samples 0
PVT_SPREAD_OUT := build/pvt_mismatch

.PHONY: crossings pvt_mismatch pvt_spread_test

# CROSSINGS OF THE RANGES
# Each block's shortest bench at every crossing corner, two simulations at a time, without the
# mismatch rows. pvt runs at the corners' own 1.62 V. The ioff row holds its figure at 125 C,
# so its cold crossings would repeat the hot ones and are left out.
crossings: seq layout model
	mkdir -p $(CROSSINGS_OUT)
	for bench in startup bgloop loop ldstep enable; do \
	  $(CROSSINGS_SIM) $$bench --corner $(CROSSINGS_CORNERS) --out $(CROSSINGS_OUT)/$$bench 2>&1 | tee $(CROSSINGS_OUT)/$$bench.log; \
	done
	$(CROSSINGS_SIM) pvt --corner $(CROSSINGS_CORNERS) --at vdd=1.62 --out $(CROSSINGS_OUT)/pvt 2>&1 | tee $(CROSSINGS_OUT)/pvt.log
	$(CROSSINGS_SIM) ioff --corner $(CROSSINGS_HOT) --out $(CROSSINGS_OUT)/ioff 2>&1 | tee $(CROSSINGS_OUT)/ioff.log
	@echo "ROWS MISSED OR VOID AT THE CROSSINGS"
	@grep -h "^row .*missed\|void\|rror" $(CROSSINGS_OUT)/*.log || echo "none"

# MISMATCH OVER TEMPERATURE, 30 SAMPLES AT 1.8 V
pvt_mismatch: seq layout model pvt_spread_test
	signoff sim $(CONFIG) pvt --corner tt --samples 30 --at vdd=1.8 -j 2 --out $(PVT_SPREAD_OUT) 2>&1 | tee $(PVT_SPREAD_OUT).log
	tclsh scripts/pvt_spread.tcl $(PVT_SPREAD_OUT)/spec/pvt

pvt_spread_test:
	tclsh tests/pvt_spread.test
