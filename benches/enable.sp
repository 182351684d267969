* enable: EN rising with CLK running, 2 mA load

.include ../cells/livewake_ldo.spice
.param fclk=3.6e6 trim_code=16 chop=1
.include macro_drive.inc

* ENABLE AND LOAD
Venable enable_drive 0 pwl(0 0 1u 0 1.002u {vdd})
Renable enable_drive en 1k
Rload vout 0 600

.control
save vout ready

* WINDOW
* READY rises 50 to 51 clock periods after EN, at 15 us with CLK at 3.6 MHz. At sf_cold VOUT
* still creeps by tenths of a mV after that, and a final level taken before 17 us raised the
* ready margin there by 5% or more, so the run stops at 18 us.
tran 5n 18u 0 20n
set wr_singlescale
set wr_vecnames
wrdata enable_wave.txt v(vout) v(ready)
meas tran vout_final avg v(vout) from=17u to=18u
meas tran vout_peak max v(vout) from=1u to=18u
let half_supply = @vsupply[dc]/2
meas tran t_ready when v(ready)=$&half_supply rise=1
let outside = abs(v(vout) - vout_final) gt 0.01*vout_final
let t_outside = vecmax(time*outside)
let t_settle_us = (t_outside - 1u)*1e6
let overshoot_pct = max(0, 100*(vout_peak - vout_final)/vout_final)
let ready_margin_us = (t_ready - t_outside)*1e6
print vout_final
print t_settle_us
print overshoot_pct
print ready_margin_us
.endc
