* offset: each block's share of the untrimmed VOUT error at 27 C and code 16, in each chopper phase

.param vbg_typical=1.22964 divider_typical=0.975632
Vsupply vdd 0 {vdd}
Vtrim4 trim4_drive 0 {vdd}
Rtrim4 trim4_drive trim4 1k
Xtie 0 0 vdd vdd on off sky130_fd_sc_hd__conb_1
.include chop_pins.inc
Vreference vbg_reference 0 {vbg_typical}
Vdivider divider_reference 0 {divider_typical}

* REGULATOR AS IN LDO_ANALOG, A 0 V SOURCE IN SERIES WITH ONE INPUT OF EACH AMPLIFIER
Xbias on ib_ota ib_ea ib_fast ib_bleed vdd 0 bias
Xota ta tb_ota vbg ib_ota on ch1 ch2 vdd 0 bg_ota
Vos_ota tb_ota tb dc 0
Xcore vbg vdiv ta tb off off off off trim4 vdd 0 bg_core
Xfilter vdiv vref on on on vdd 0 ref_filter
Xea vref_ea vout pg ib_ea on vdd 0 ea
Vos_ea vref_ea vref dc 0
Xpass pg vout vref on off ib_fast ib_bleed vdd 0 pass_stage
Xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500
Rload vout 0 1.2k
Cwire_vbg vbg 0 20f
Cwire_vdiv vdiv 0 15f
Cwire_vref vref 0 40f
Cwire_pg pg 0 60f
Cwire_ib_ota ib_ota 0 10f
Cwire_ib_ea ib_ea 0 20f
Cwire_ib_fast ib_fast 0 20f
Cwire_ib_bleed ib_bleed 0 20f

.control
save vbg vdiv vref vout ta tb

* VARIABLES IN THE CONSTANTS PLOT, SO THAT THEY OUTLIVE EACH OPERATING POINT
setplot const
let vout_0 = 0
let vbg_0 = 0
let ota_input_mv = 0
let ea_input_mv = 0
let divider_ratio = 0
let ota_to_vbg = 0
let ota_to_vout = 0
let ea_to_vout = 0
let vbg_reference = @vreference[dc]
let divider_reference = @vdivider[dc]
let chop_phase = 2
let chop_volts = @vsupply[dc]
let ota_input_phase2_mv = 0
let vout_phase2 = 0

* PHASE 2 AS IT IS
.include chop_phase.inc
op
let ota_input_phase2_mv = (v(tb) - v(ta))*1000
let vout_phase2 = v(vout)

* THE SAMPLE AS IT IS, PHASE 1
let chop_phase = 1
.include chop_phase.inc
op
let vout_0 = v(vout)
let vbg_0 = v(vbg)
let ota_input_mv = (v(tb) - v(ta))*1000
let ea_input_mv = (v(vout) - v(vref))*1000
let divider_ratio = v(vdiv)/v(vbg)

* GAINS FROM 1 MV IN SERIES WITH TB AND WITH VREF
alter vos_ota dc = 1e-3
op
let ota_to_vbg = (v(vbg) - vbg_0)/1e-3
let ota_to_vout = (v(vout) - vout_0)/1e-3
alter vos_ota dc = 0
alter vos_ea dc = 1e-3
op
let ea_to_vout = (v(vout) - vout_0)/1e-3

* SHARES AT VOUT
* The loop holds V(TB) - V(TA) at minus the OTA's own offset, so the share is the gain
* times minus that input voltage. What is left of the VBG error is the core's.
let vout_error_mv = (vout_0 - 1.2)*1000
let ota_share_mv = -ota_to_vout*ota_input_mv
let ea_share_mv = ea_to_vout*ea_input_mv
let divider_share_mv = (divider_ratio/divider_reference - 1)*1200
let core_share_mv = ((vbg_0 - vbg_reference)*1000 + ota_to_vbg*ota_input_mv)*divider_reference
let unexplained_mv = vout_error_mv - ota_share_mv - ea_share_mv - divider_share_mv - core_share_mv
print vbg_0 divider_ratio
print ota_to_vbg ota_to_vout ea_to_vout
print ota_input_mv ea_input_mv
print vout_error_mv ota_share_mv ea_share_mv divider_share_mv core_share_mv unexplained_mv

* BOTH PHASES
* The chopper turns the OTA offset over between the phases, and the DC rows take the mean of
* the two phases.
let ota_input_phase1_mv = ota_input_mv
let ota_input_mean_mv = (ota_input_phase1_mv + ota_input_phase2_mv)/2
let vout_phase_mean_error_mv = ((vout_0 + vout_phase2)/2 - 1.2)*1000
print ota_input_phase1_mv ota_input_phase2_mv ota_input_mean_mv
print vout_phase_mean_error_mv
.endc
