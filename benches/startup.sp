* startup: bias and bandgap enabled again after an off time toff

.include ../cells/ldo_analog.spice
.param toff=100u
.param trim_code=16
.param vbg_typical=1.2296 vbg_step_low=2.594m vbg_step_high=2.961m
Vsupply vdd 0 {vdd}
Vtoff toff_value 0 {toff}

.include trim_code.inc

* TYPICAL VBG AT THE CODE
* The steps are those of a typical part at 27 C below and above code 16, where the
* interpolating string makes them differ by about 14%.
Vreference vbg_reference 0 {vbg_typical + vbg_step_low*min(trim_code - 16, 0) + vbg_step_high*max(trim_code - 16, 0)}

* BANDGAP ENABLES AS IN THE BG STATE, REGULATOR OFF
Venable enable_drive 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 {2u + toff} 0 {2.002u + toff} {vdd})
Renable enable_drive enable 1k
Xtie 0 0 vdd vdd on off sky130_fd_sc_hd__conb_1
Xldo vdd 0 vout vout enable enable off off on off off on off trim0 trim1 trim2 trim3 trim4 ldo_analog
Xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500
Rload vout 0 12k

.control
save v(xldo.vbg) enable
let off_time = @vtoff[dc]
let t_rise = 2.001u + off_time
let t_end = t_rise + 8u
tran 5n $&t_end 0 10n
let settle_from = t_end - 1u
meas tran vbg_final avg v(xldo.vbg) from=$&settle_from to=$&t_end
let outside = (abs(v(xldo.vbg) - vbg_final) gt 0.01*vbg_final)*(time gt t_rise)
let t_last = vecmax(time*outside)
let t_vbg_us = max(0, (t_last - t_rise)*1e6)

* LEVEL AGAINST THE TYPICAL PART
* The settling time above is taken against the run's own final value, so a core that stalls
* low or parks high settles too. The level is therefore also held to VBG of a typical part
* at 27 C and the same code, which no run of this deck can move.
let vbg_reference = @vreference[dc]
let vbg_level_pct = 100*abs(vbg_final - vbg_reference)/vbg_reference
print vbg_final
print t_vbg_us
print vbg_level_pct
.endc
