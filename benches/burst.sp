* burst: wake at 2 mA, release to 0.1 mA and back, and shut down at the corner, with the 27 C
* code; run by benches/burst.tcl, which sets trim_code and vout_settled

.include ../cells/livewake_ldo.spice
.param fclk=4.4e6 chop=1 trim_code=16
.include macro_drive.inc

* ENABLE AND LOAD
Venable enable_drive 0 pwl(0 0 1u 0 1.002u {vdd} 29.5u {vdd} 29.502u 0)
Renable enable_drive en 1k
.include burst_load.inc

* SETTLED LEVEL OF THE WAKE, FROM THE DC DECK OF THE COMMAND
Vsettled settled 0 {vout_settled}

.control
save vout ready

* LEVELS
* Each level is averaged over one chopper period (8 CLK): the wake's own level from 15 us, the
* light level 3.5 us after the release and the heavy level 3 us after the step back. Every clock
* edge costs tens of time steps in the sequencer, so the burst is no longer than that.
let clock = @vclock[pulse]
let chopper_period = 8*clock[6]
let wake_to = 15u + chopper_period
let light_to = 21.5u + chopper_period
let heavy_to = 27.5u + chopper_period
tran 5n 31.5u 0 20n
set wr_singlescale
set wr_vecnames
wrdata burst_wave.txt v(vout) v(ready)
let vout_settled = @vsettled[dc]
meas tran level_wake avg v(vout) from=15u to=$&wake_to
meas tran level_light avg v(vout) from=21.5u to=$&light_to
meas tran level_heavy avg v(vout) from=27.5u to=$&heavy_to
meas tran vout_off_v avg v(vout) from=31u to=31.5u
meas tran vout_peak max v(vout) from=1u to=17u
let half_supply = @vsupply[dc]/2
meas tran t_ready when v(ready)=$&half_supply rise=1

* WAKE AT THE FAST END OF THE CLOCK RANGE
* The 2 mA load holds until 17 us, 16 us after EN, so a wake that leaves the 1% band about its
* settled level after 15 us is seen. READY comes soonest with CLK at 4.4 MHz, and must rise
* after the last exit.
let wake_window = time lt 17u
let outside = (abs(v(vout) - vout_settled) gt 0.01*vout_settled)*wake_window
let t_outside = vecmax(time*outside)
let t_settle_us = (t_outside - 1u)*1e6
let overshoot_pct = max(0, 100*(vout_peak - vout_settled)/vout_settled)
let ready_margin_us = (t_ready - t_outside)*1e6
let ready_us = (t_ready - 1u)*1e6

let worst = max(abs(level_wake - 1.2), max(abs(level_light - 1.2), abs(level_heavy - 1.2)))
let reg_err_pct = 100*worst/1.2
print level_wake level_light level_heavy vout_off_v
print t_settle_us overshoot_pct
print ready_us ready_margin_us
print reg_err_pct
.endc
