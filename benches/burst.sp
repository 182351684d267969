* burst: wake at 2 mA, release to 0.1 mA and back, and shut down at the corner, with the 27 C code

.include ../cells/livewake_ldo.spice
.param fclk=4.4e6 chop=1 trim_code=16
.include macro_drive.inc

* ENABLE AND DOMAIN LOAD
Venable enable_drive 0 pwl(0 0 1u 0 1.002u {vdd} 27.5u {vdd} 27.502u 0)
Renable enable_drive en 1k
Rdomain vout 0 12k

* LOAD BY A KIT NFET MIRROR, 2 MA FROM THE START
* The sink collapses near 0 V, so it loads the wake as the domain would.
Iramp 0 sink_gate pwl(0 1.9m 15u 1.9m 16u 0 21.5u 0 22.5u 1.9m)
Xsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8
Xsink vout sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8

.control
save vout ready

* LEVELS
* Each level is averaged over one chopper period (8 CLK): the wake's own level from 13 us, after
* READY at every corner, the light level 3.5 us after the release and the heavy level 3 us
* after the step back. Every clock edge costs tens of time steps in the sequencer, so the burst
* is no longer than that.
let clock = @vclock[pulse]
let chopper_period = 8*clock[6]
let wake_to = 13u + chopper_period
let light_to = 19.5u + chopper_period
let heavy_to = 25.5u + chopper_period
tran 5n 29.5u 0 20n
set wr_singlescale
set wr_vecnames
wrdata burst_wave.txt v(vout) v(ready)
meas tran level_wake avg v(vout) from=13u to=$&wake_to
meas tran level_light avg v(vout) from=19.5u to=$&light_to
meas tran level_heavy avg v(vout) from=25.5u to=$&heavy_to
meas tran vout_off_v avg v(vout) from=29u to=29.5u
let half_supply = @vsupply[dc]/2
meas tran t_ready when v(ready)=$&half_supply rise=1

* READY AGAINST SETTLING OF THE WAKE
* The wake settles within 1% of its own level before READY rises. CLK is at the fast end of its
* range, where READY comes soonest.
let wake_window = time lt wake_to
let outside = (abs(v(vout) - level_wake) gt 0.01*level_wake)*wake_window
let t_outside = vecmax(time*outside)
let ready_margin_us = (t_ready - t_outside)*1e6
let ready_us = (t_ready - 1u)*1e6

let worst = max(abs(level_wake - 1.2), max(abs(level_light - 1.2), abs(level_heavy - 1.2)))
let reg_err_pct = 100*worst/1.2
print level_wake level_light level_heavy vout_off_v
print ready_us ready_margin_us
print reg_err_pct
.endc
