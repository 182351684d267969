* bgloop: bandgap loop gain broken at VBG between the core driver and the core, each chopper phase

.include analog_on.inc
.include chop_pins.inc

* ANALOG SECTION WITH THE PROBE IN VBG
Xbias on ib_ota ib_ea ib_fast ib_bleed vdd 0 bias
Xota ta tb probe_x ib_ota on ch1 ch2 vdd 0 bg_ota
Xcore probe_y vdiv ta tb off off off off trim4 vdd 0 bg_core
Vprobe probe_y probe_x dc 0 ac 0
Iprobe 0 probe_y dc 0 ac 0
Xfilter vdiv vref on on on vdd 0 ref_filter
Xea vref vout pg ib_ea on vdd 0 ea
Xpass pg vout vref on off ib_fast ib_bleed vdd 0 pass_stage
Xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500
Rload vout 0 1.2k

.control
save probe_x probe_y i(vprobe)
setplot const
let chop_phase = 1
let chop_volts = @vsupply[dc]
let pm_phase1_deg = 0
let pm_phase2_deg = 0
let ugf_phase1_khz = 0
let ugf_phase2_khz = 0
let gain_margin_phase1_db = 0
let gain_margin_phase2_db = 0
let dc_phase1_db = 0
let dc_phase2_db = 0

* PHASE 1
.include chop_phase.inc
.include loop_gain.inc
let pm_phase1_deg = 180 + phase_ugf
let ugf_phase1_khz = ugf/1000
let dc_phase1_db = loop_dc_db
if f180 > 0
  let gain_margin_phase1_db = -db_f180
else
  let gain_margin_phase1_db = 100
end

* PHASE 2
let chop_phase = 2
.include chop_phase.inc
.include loop_gain.inc
let pm_phase2_deg = 180 + phase_ugf
let ugf_phase2_khz = ugf/1000
let dc_phase2_db = loop_dc_db
if f180 > 0
  let gain_margin_phase2_db = -db_f180
else
  let gain_margin_phase2_db = 100
end

* WORSE PHASE
* A gain margin of 100 dB stands for a phase that stays above -180 degrees up to 100 MHz.
let pm_deg = min(pm_phase1_deg, pm_phase2_deg)
let loop_dc_db = min(dc_phase1_db, dc_phase2_db)
let ugf_khz = max(ugf_phase1_khz, ugf_phase2_khz)
let gain_margin_db = min(gain_margin_phase1_db, gain_margin_phase2_db)
print pm_phase1_deg pm_phase2_deg
print ugf_phase1_khz ugf_phase2_khz
print loop_dc_db
print ugf_khz
print pm_deg
print gain_margin_db
.endc
