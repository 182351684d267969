* enable: EN rising with CLK running, 2 mA load; run by benches/enable.tcl, which sets vout_settled

.include ../cells/livewake_ldo.spice
.param fclk=3.6e6 trim_code=16 chop=1
.include macro_drive.inc

* ENABLE AND LOAD
Venable enable_drive 0 pwl(0 0 1u 0 1.002u {vdd})
Renable enable_drive en 1k
Rload vout 0 600

* SETTLED LEVEL, FROM THE DC DECK OF THE COMMAND
Vsettled settled 0 {vout_settled}

.control
save vout ready

* WINDOW
* READY rises 50 to 51 clock periods after EN, 14 us after it with CLK at 3.6 MHz. A level that
* leaves the 1% band after 15 us is a miss, so the run stops 16 us after EN.
tran 5n 17u 0 20n
set wr_singlescale
set wr_vecnames
wrdata enable_wave.txt v(vout) v(ready)
let vout_settled = @vsettled[dc]
meas tran vout_peak max v(vout) from=1u to=17u

* ENABLE TIME
* The last time VOUT is outside 1% of its settled level
let outside = abs(v(vout) - vout_settled) gt 0.01*vout_settled
let t_outside = vecmax(time*outside)
let t_settle_us = (t_outside - 1u)*1e6
let overshoot_pct = max(0, 100*(vout_peak - vout_settled)/vout_settled)
print t_settle_us
print overshoot_pct
.endc
