* chopmean: chopped bandgap and regulator against the mean of the two static phases, ripple and step at READY

.include ../cells/ldo_analog.spice
.include analog_on.inc
.param fchop=0.45e6 chop_divide=8 t_ramp=0.2u ota_offset=1.37m

* With reltol at its default of 1e-3 the chopped mean lands millivolts away. Every operating
* point here ends in gmin stepping, so noopiter skips the direct attempt.
.options reltol=1e-4 noopiter

* CHOPPER AT CLK/8, CLK AT THE SLOW END OF ITS RANGE
* As from the sequencer, RAMP opens with half a period of phase 1. chop_divide is CLK over fchop.
.param chop_start={t_ramp + 0.5/fchop}
.include chop_clock.inc

* ON AND ON_LATE RISE AS FROM THE SEQUENCER
* READY comes 32 CLK after RAMP, on an edge to phase 1, and ON_LATE on the next chopper edge.
* The filter is released throughout, so VREF starts at VDIV of static phase 1.
.param t_ready={t_ramp + 32/(chop_divide*fchop)} t_late={t_ready + 0.5/fchop}
Von on_drive 0 pwl(0 0 {t_ready} 0 {t_ready + 2n} {vdd})
Ron on_drive filter_on 1k
Vlate late_drive 0 pwl(0 0 {t_late} 0 {t_late + 2n} {vdd})
Rlate late_drive filter_on_late 1k

* WINDOWS
* Windows of one whole period start a quarter period after an edge: the first 4 periods after
* READY, the second drift_periods after the first ends, with the period before it to level
* VOUT's drift. The sources only put a time point on each window edge.
.param drift_periods=20
.param first_from={t_ready + 4.25/fchop} first_to={first_from + 1/fchop}
.param second_from={first_to+drift_periods/fchop} level_from={second_from - 1/fchop} second_to={second_from + 1/fchop}
Vfirst_window first_window 0 pwl(0 0 {first_from} 0 {first_to} 0)
Vsecond_window second_window 0 pwl(0 0 {level_from} 0 {second_from} 0 {second_to} 0)
.csparam ota_offset={ota_offset} fchop={fchop} t_ready={t_ready} t_late={t_late}
.csparam first_from={first_from} first_to={first_to}
.csparam level_from={level_from} second_from={second_from} second_to={second_to}

* REGULATOR AND LOAD
Xldo vdd 0 vout vout on on on on off filter_on filter_on_late ch1 ch2 off off off off trim4 ldo_analog
Xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500
Rload vout 0 1.2k

.control
save vout xldo.vdiv xldo.vbg xldo.vref

* OTA OFFSET
* ota_offset is an offset at the OTA input in volts, 1.37 mV being 3 sigma of 0.456 mV. It is
* a threshold shift on the devices of pair side A, which share one gate, so the input chopper
* modulates it as it does the pair's own offset. Mismatch samples run with none.
set pair_side_a = ( m.xldo.xota.xmia.msky130_fd_pr__nfet_01v8_lvt m.xldo.xota.xmca.msky130_fd_pr__nfet_01v8_lvt )
setplot const
let chop_volts = @vsupply[dc]
let period = 1/fchop
let offset_test = ota_offset
if ota_offset = 0
  let offset_test = 1e-3
end
let delvto_a = vector(10)
let index = 0
foreach device $pair_side_a
  let delvto_a[index] = @{$device}[delvto]
  let index = index + 1
end

* STATIC PHASES
setplot const
let vout_phase1 = 0
let vout_phase2 = 0
let vdiv_phase2 = 0
let vbg_phase1 = 0
let vbg_phase2 = 0
let vout_offset1 = 0
let vout_offset2 = 0
let vdiv_offset1 = 0
let vdiv_offset2 = 0
let vbg_offset1 = 0
let vbg_offset2 = 0
let ota_to_vbg = 0
op
let vout_phase1 = v(vout)
let vbg_phase1 = v(xldo.vbg)
alter vchop_hold dc = chop_volts
op
let vout_phase2 = v(vout)
let vdiv_phase2 = v(xldo.vdiv)
let vbg_phase2 = v(xldo.vbg)

* PHASE 2 WITH THE OFFSET
* In phase 2 side A takes TB, so the offset moves VBG against the gain from TB.
let index = 0
foreach device $pair_side_a
  alter @{$device}[delvto] = delvto_a[index] + offset_test
  let index = index + 1
end
op
let vout_offset2 = v(vout)
let vdiv_offset2 = v(xldo.vdiv)
let vbg_offset2 = v(xldo.vbg)
let ota_to_vbg = (vbg_phase2 - vbg_offset2)/offset_test
alter vchop_hold dc = 0
if ota_offset = 0
  let index = 0
  foreach device $pair_side_a
    alter @{$device}[delvto] = delvto_a[index]
    let index = index + 1
  end
  let vout_offset2 = vout_phase2
  let vdiv_offset2 = vdiv_phase2
  let vbg_offset2 = vbg_phase2
end

* CHOPPED TRANSIENT
* Phase 1 with the offset is the transient's own operating point. The run ends a little after
* the second window, so that its last edge is inside the run.
let stop = second_to + 0.02*period
tran 30n $&stop 0 30n
let vout_offset1 = v(vout)[0]
let vdiv_offset1 = v(xldo.vdiv)[0]
let vbg_offset1 = v(xldo.vbg)[0]
let vdiv_static = (vdiv_offset1 + vdiv_offset2)/2
let vbg_static = (vbg_offset1 + vbg_offset2)/2
let vout_static = (vout_offset1 + vout_offset2)/2

* MEANS OVER WHOLE PERIODS
* A measured average is a coarse sum, tens of microvolts off on this ripple, so each mean is
* the difference of a trapezoidal integral taken from the static mean. The means are taken at
* VDIV, ahead of the filter, which passes DC unchanged, so the run need not wait out R2 C2.
let vdiv_area = integ(v(xldo.vdiv) - vdiv_static)
let vbg_area = integ(v(xldo.vbg) - vbg_static)
let vout_area = integ(v(vout) - vout_static)
meas tran vdiv_area1 find vdiv_area at=$&first_from
meas tran vdiv_area2 find vdiv_area at=$&first_to
meas tran vdiv_area3 find vdiv_area at=$&second_from
meas tran vdiv_area4 find vdiv_area at=$&second_to
meas tran vbg_area3 find vbg_area at=$&second_from
meas tran vbg_area4 find vbg_area at=$&second_to
meas tran vout_area0 find vout_area at=$&level_from
meas tran vout_area3 find vout_area at=$&second_from
meas tran vout_area4 find vout_area at=$&second_to
let vdiv_first = vdiv_static + (vdiv_area2 - vdiv_area1)/period
let vdiv_second = vdiv_static + (vdiv_area4 - vdiv_area3)/period
let vbg_second = vbg_static + (vbg_area4 - vbg_area3)/period
let vout_level = vout_static + (vout_area3 - vout_area0)/period
let vout_second = vout_static + (vout_area4 - vout_area3)/period

* RIPPLE
* VOUT still drifts through R2 C2, so the drift from the period before is taken out as a
* straight line.
let vout_flat = v(vout) - (vout_second - vout_level)/period*time
meas tran vout_top max vout_flat from=$&second_from to=$&second_to
meas tran vout_bottom min vout_flat from=$&second_from to=$&second_to
meas tran vdiv_top max v(xldo.vdiv) from=$&second_from to=$&second_to
meas tran vdiv_bottom min v(xldo.vdiv) from=$&second_from to=$&second_to
meas tran vbg_top max v(xldo.vbg) from=$&second_from to=$&second_to
meas tran vbg_bottom min v(xldo.vbg) from=$&second_from to=$&second_to

* STEP AT READY
* The step is the level that the two halves leave on VREF once both are in, against the chopped
* mean of VDIV in the first window. VREF's level is its mean over the two whole periods after
* ON_LATE, carried back to ON_LATE along its trend. VDIV's own means next to READY are not
* used, because its ripple changes shape when the filter sections switch.
let vref_area = integ(v(xldo.vref) - vdiv_static)
let late_edges = vector(3)
let k = 0
while k < 3
  let edge_time = t_late + k*period
  meas tran vref_area_edge find vref_area at=$&edge_time
  let late_edges[k] = vref_area_edge
  let k = k + 1
end
let vref_after1 = vdiv_static + (late_edges[1] - late_edges[0])/period
let vref_after2 = vdiv_static + (late_edges[2] - late_edges[1])/period
let vref_step = 1.5*vref_after1 - 0.5*vref_after2 - vdiv_first

* VOUT AFTER READY
* VOUT settles at the chopped VDIV mean plus the regulator's own static offset. Every whole
* period from READY to the second window is compared with that.
let vout_settled = vdiv_second + vout_static - vdiv_static
let ready_periods = (level_from - t_ready)/period - 0.25
let ready_error = 0
let k = 0
let period_to = t_ready + 0.25*period
meas tran vout_area_from find vout_area at=$&period_to
while k < ready_periods - 0.5
  let period_to = t_ready + (k + 1.25)*period
  meas tran vout_area_to find vout_area at=$&period_to
  let vout_period = vout_static + (vout_area_to - vout_area_from)/period
  if abs(vout_period - vout_settled) > ready_error
    let ready_error = abs(vout_period - vout_settled)
  end
  let vout_area_from = vout_area_to
  let k = k + 1
end

* FIGURES
* VOUT follows VDIV and VREF one to one in DC, so their means and steps stand for VOUT's. The
* signed ripple takes the sign of the phase split, so that its spread over mismatch samples is
* the ripple of an offset of that spread.
let chop_mean_diff_mv = 1000*abs(vdiv_second - vdiv_static)
let chop_window_drift_mv = 1000*abs(vdiv_second - vdiv_first)
let residual_uv = 1e6*(vbg_second - vbg_static)/ota_to_vbg
let static_phases_input_mv = 1000*(vbg_phase1 - vbg_phase2)/ota_to_vbg/2
let chop_split_mv = 1000*(vout_phase1 - vout_phase2)/2
let phase_split_mv = abs(chop_split_mv)
let ripple_mv = 1000*(vout_top - vout_bottom)
let ripple_signed_mv = ripple_mv
if chop_split_mv < 0
  let ripple_signed_mv = -ripple_mv
end
let ready_step_mv = 1000*abs(vref_step)
let ready_error_mv = 1000*ready_error
let vdiv_ripple_mv = 1000*(vdiv_top - vdiv_bottom)
let vbg_ripple_mv = 1000*(vbg_top - vbg_bottom)
print ota_offset ota_to_vbg
print vout_phase1 vout_phase2 vdiv_static vdiv_first vdiv_second vout_settled
print chop_split_mv phase_split_mv static_phases_input_mv
print chop_mean_diff_mv chop_window_drift_mv residual_uv
print ripple_mv ripple_signed_mv ready_step_mv ready_error_mv
print vdiv_ripple_mv vbg_ripple_mv
.endc
