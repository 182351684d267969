* trim27: production trim at 27 C, then VOUT at 0.1 and 2 mA

.include ../cells/ldo_analog.spice
.include ldo_dc.inc
.param sweep=0
Vsweep sweep_value 0 {sweep}

.control
save vout xldo.vbg xldo.vdiv
.include trim_declare.inc
let chop_pins = 1
let chop_chopped = @vmode[dc]
let sweep_codes = @vsweep[dc]
let sweep = vector(32)
let trim_monotonic = 1
let index = 1
let error_light = 0
let error_heavy = 0

* UNTRIMMED ERROR AT THE MIDDLE CODE
alter rload = 1.2k
let trim_try = 16
.include trim_apply.inc
set chop_aux_node = xldo.vbg
.include chop_op.inc
let untrimmed_err_mv = (chop_v - 1.2)*1000
let vbg_v = chop_aux
print untrimmed_err_mv vbg_v

* RANGE AND CODE SWEEP
* Only with sweep = 1 (make trim_sweep), because no row reads these figures and the 32 operating
* points cost most of a run. The trim acts on the core ahead of the chopper, so one phase gives
* the step and the order, and the sweep then costs half the operating points. The range is kept
* in the constants plot, which outlives the sweep.
if sweep_codes
  set chop_node = vout
  set chop_aux_node = vout
  let trim_try = 0
  .include trim_apply.inc
  .include chop_op.inc
  setplot const
  let trim_low_mv = (chop_v - 1.2)*1000
  let trim_try = 31
  .include trim_apply.inc
  .include chop_op.inc
  setplot const
  let trim_high_mv = (chop_v - 1.2)*1000
  set trim_probe = vout
  let chop_chopped = 0
  .include trim_sweep.inc
  let chop_chopped = @vmode[dc]
  print trim_step_mv trim_monotonic trim_low_mv trim_high_mv
end

* SEARCH, EACH PHASE AT THE CHOSEN CODE
.include trim_search.inc
print trim_code
if chop_chopped
  let vout_phase1 = trim_vout_phase1
  let vout_phase2 = trim_vout_phase2
  let phase_half_diff_mv = (trim_vout_phase1 - trim_vout_phase2)*500
  print vout_phase1 vout_phase2 phase_half_diff_mv
end

* TRIMMED ERROR
alter rload = 12k
.include chop_op.inc
let error_light = abs(chop_v - 1.2)
alter rload = 600
.include chop_op.inc
let error_heavy = abs(chop_v - 1.2)
let vout_err_pct = 100*max(error_light, error_heavy)/1.2
print vout_err_pct
.endc
