* chop_residual: bandgap and regulator chopped in steady state, against the mean of the two static phases

.include analog_on.inc
.param fchop=0.5e6 chop_start=1u t_on=6u periods=12
Vperiods periods_value 0 {periods}
Vt_on t_on_value 0 {t_on}
.include chop_clock.inc

* FILTER ON AT READY THROUGH 1 KOHM
Von on_drive 0 pwl(0 0 {t_on} 0 {t_on + 5n} {vdd})
Ron on_drive filter_on 1k

* SUPPLIES OF THEIR OWN FOR THE OTA, THE FILTER AND THE CHOPPER DRIVERS
Vmeter_ota vdd vdd_ota 0
Vmeter_filter vdd vdd_filter 0

* BANDGAP, FILTER AND REGULATOR AS IN LDO_ANALOG
* A 0 V source in series with TB, outside the chopper, gives the OTA's gain to VBG.
Xbias on ib_ota ib_ea ib_fast ib_bleed vdd 0 bias
Xota ta tb_ota vbg ib_ota on ch1 ch2 vdd_ota 0 bg_ota
Vos_ota tb_ota tb dc 0
Xcore vbg vdiv ta tb off off off off trim4 vdd 0 bg_core
Xfilter vdiv vref on filter_on vdd_filter 0 ref_filter
Xea vref vout pg ib_ea on vdd 0 ea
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
save vbg vdiv vref vout ch1 i(vmeter_ota) i(vmeter_filter) i(vsupply)
setplot const
let supply = @vsupply[dc]
let vbg_phase1 = 0
let vbg_phase2 = 0
let vout_phase1 = 0
let vout_phase2 = 0
let ota_to_vbg = 0

* WINDOW OF WHOLE CHOPPER PERIODS AFTER READY
let chop_clock = @vchop_clock[pulse]
let period = chop_clock[6]
let t_ready = @vt_on[dc]
let window_start = t_ready + 2u
let window_end = window_start + @vperiods[dc]*period
let first_end = window_start + period
let last_start = window_end - period
let before_start = t_ready - period
let after_start = t_ready + 20n
let after_end = after_start + period

* STATIC PHASES
* The chopper clock's source stands at 0 V for phase 1 and at VDD for phase 2.
op
let vbg_phase1 = v(vbg)
let vout_phase1 = v(vout)
alter vos_ota dc = 1e-3
op
let ota_to_vbg = (v(vbg) - vbg_phase1)/1e-3
alter vos_ota dc = 0
alter vchop_clock dc = supply
op
let vbg_phase2 = v(vbg)
let vout_phase2 = v(vout)
alter vchop_clock dc = 0

* CHOPPED
tran 2n $&window_end 0 5n

* MEANS OVER WHOLE CHOPPER PERIODS
meas tran vbg_chopped avg v(vbg) from=$&window_start to=$&window_end
meas tran vout_chopped avg v(vout) from=$&window_start to=$&window_end
meas tran vbg_top max v(vbg) from=$&window_start to=$&window_end
meas tran vbg_bottom min v(vbg) from=$&window_start to=$&window_end
meas tran vdiv_top max v(vdiv) from=$&window_start to=$&window_end
meas tran vdiv_bottom min v(vdiv) from=$&window_start to=$&window_end

* RIPPLE AFTER THE SECOND SECTION
* VREF and VOUT still drift towards the chopped mean through R2 C2 after READY, so the drift
* is taken out as a straight line between the first and the last period of the window.
meas tran vref_first avg v(vref) from=$&window_start to=$&first_end
meas tran vref_last avg v(vref) from=$&last_start to=$&window_end
meas tran vout_first avg v(vout) from=$&window_start to=$&first_end
meas tran vout_last avg v(vout) from=$&last_start to=$&window_end
let vref_flat = v(vref) - (vref_last - vref_first)/(last_start - window_start)*time
let vout_flat = v(vout) - (vout_last - vout_first)/(last_start - window_start)*time
meas tran vref_top max vref_flat from=$&window_start to=$&window_end
meas tran vref_bottom min vref_flat from=$&window_start to=$&window_end
meas tran vout_top max vout_flat from=$&window_start to=$&window_end
meas tran vout_bottom min vout_flat from=$&window_start to=$&window_end
meas tran ota_current avg i(vmeter_ota) from=$&window_start to=$&window_end
meas tran filter_current avg i(vmeter_filter) from=$&window_start to=$&window_end

* STEP OF VREF WHEN THE SECOND SECTION IS SWITCHED IN
* Each side is averaged over one chopper period, which takes out the ripple.
meas tran vref_before avg v(vref) from=$&before_start to=$&t_ready
meas tran vref_after avg v(vref) from=$&after_start to=$&after_end

* FIGURES
* The residual is the chopped VBG against the mean of the static phases, referred to the OTA
* input through the gain from TB to VBG.
let vbg_static_mean = (vbg_phase1 + vbg_phase2)/2
let vout_static_mean = (vout_phase1 + vout_phase2)/2
let static_phases_input_mv = (vbg_phase1 - vbg_phase2)/ota_to_vbg*1000/2
let residual_uv = (vbg_chopped - vbg_static_mean)/ota_to_vbg*1e6
let residual_abs_uv = abs(residual_uv)
let vout_chop_static_mv = abs(vout_chopped - vout_static_mean)*1000
let vbg_ripple_mv = (vbg_top - vbg_bottom)*1000
let vdiv_ripple_mv = (vdiv_top - vdiv_bottom)*1000
let vref_ripple_uv = (vref_top - vref_bottom)*1e6
let vout_ripple_uv = (vout_top - vout_bottom)*1e6
let vref_step_uv = abs(vref_after - vref_before)*1e6
let iq_ota_ua = abs(ota_current)*1e6
let iq_filter_ua = abs(filter_current)*1e6
print vbg_phase1 vbg_phase2 vbg_chopped ota_to_vbg
print static_phases_input_mv
print residual_uv
print residual_abs_uv
print vout_chop_static_mv
print vbg_ripple_mv vdiv_ripple_mv
print vref_ripple_uv vout_ripple_uv
print vref_step_uv
print iq_ota_ua iq_filter_ua
.endc
