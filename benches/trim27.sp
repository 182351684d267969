* trim27: production trim at 27 C, then VOUT at 0.1 and 2 mA

.include ../cells/ldo_analog.spice

* SUPPLY AND ENABLES
Vsupply vdd 0 {vdd}
Xtie 0 0 vdd vdd on off sky130_fd_sc_hd__conb_1

.include trim_pins.inc

* REGULATOR AND LOAD
Xldo vdd 0 vout vout on on on on off on on off trim0 trim1 trim2 trim3 trim4 ldo_analog
Xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500
Rload vout 0 1.2k

.control
save vout xldo.vbg xldo.vdiv
.include trim_declare.inc
let sweep = vector(32)
let trim_monotonic = 1
let index = 1
let error_light = 0
let error_heavy = 0

* UNTRIMMED ERROR AT THE MIDDLE CODE
alter rload = 1.2k
let trim_try = 16
.include trim_apply.inc
op
let untrimmed_err_mv = (v(vout) - 1.2)*1000
let vbg_v = v(xldo.vbg)
print untrimmed_err_mv vbg_v

set trim_probe = vout
.include trim_sweep.inc
let trim_low_mv = (sweep[0] - 1.2)*1000
let trim_high_mv = (sweep[31] - 1.2)*1000
print trim_step_mv trim_monotonic trim_low_mv trim_high_mv

* SEARCH AND TRIMMED ERROR
.include trim_search.inc
print trim_code
alter rload = 12k
op
let error_light = abs(v(vout) - 1.2)
alter rload = 600
op
let error_heavy = abs(v(vout) - 1.2)
let vout_err_pct = 100*max(error_light, error_heavy)/1.2
print vout_err_pct
.endc
