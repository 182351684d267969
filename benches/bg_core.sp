* bg_core: core with its own OTA and bias; VDIV at the middle code, trim step, trimmed drift

.include ../cells/bias.spice
.include ../cells/bg_ota.spice
.include ../cells/ref_filter.spice

* SUPPLY AND ENABLE
Vsupply vdd 0 {vdd}
Xtie 0 0 vdd vdd on off sky130_fd_sc_hd__conb_1

.include trim_pins.inc

* CORE, OTA AND BIAS
* The bias outputs for the regulator source their current straight into ground.
Xbias on ib_ota 0 0 0 vdd 0 bias
Xcore vbg vdiv ta tb trim0 trim1 trim2 trim3 trim4 vdd 0 bg_core
Xota ta tb vbg ib_ota on on off vdd 0 bg_ota

* NEXT STAGE
Xfilter vdiv vref on on on vdd 0 ref_filter

.control
save vdiv vbg
.include trim_declare.inc
let corner_celsius = $temp
let supply = @vsupply[dc]
let trim_volts = supply
let sweep = vector(32)
let trim_monotonic = 1
let index = 1
let best = 0

* CODE SWEEP AT 27 C, THEN THE CODE NEAREST 1.200 V
option temp = 27
set trim_probe = vdiv
.include trim_sweep.inc
let index = 1
while index < 32
  if abs(sweep[index] - 1.2) < abs(sweep[best] - 1.2)
    let best = index
  end
  let index = index + 1
end
let vdiv_mid_err_mv = abs(sweep[16] - 1.2)*1000
print vdiv_mid_err_mv trim_step_mv trim_monotonic

* NEAREST CODE, THEN THE CORNER'S TEMPERATURE
let trim_code = best
let trim_try = best
.include trim_apply.inc
option temp = $&corner_celsius
op
let vdiv_trimmed_err_mv = abs(v(vdiv) - 1.2)*1000
print trim_code vdiv_trimmed_err_mv
.endc

.end
