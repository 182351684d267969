* burst: wake, load 0.1 to 2 mA and back, and shut down at the corner, with the 27 C code

.include ../cells/livewake_ldo.spice
.param fclk=4e6 chop=0 trim_code=16
.include macro_drive.inc

* ENABLE AND DOMAIN LOAD
Venable enable_drive 0 pwl(0 0 1u 0 1.002u {vdd} 27u {vdd} 27.002u 0)
Renable enable_drive en 1k
Rdomain vout 0 12k

* LOAD STEP BY A KIT NFET MIRROR
Iramp 0 sink_gate pwl(0 0 15.5u 0 16.5u 1.9m 20.5u 1.9m 21.5u 0)
Xsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8
Xsink vout sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8

.control
save vout ready

* LEVELS
* Each level is averaged over four CLK periods, one chopper period, from 1 us after READY, 3 us
* after the load step and 4.5 us after the release. Every clock edge costs tens of time steps
* in the sequencer, so the burst is no longer than that.
tran 5n 29u 0 20n
meas tran level_light avg v(vout) from=14.5u to=15.5u
meas tran level_heavy avg v(vout) from=19.5u to=20.5u
meas tran level_after avg v(vout) from=26u to=27u
meas tran vout_off_v avg v(vout) from=28.5u to=29u
let half_supply = @vsupply[dc]/2
meas tran t_ready when v(ready)=$&half_supply rise=1
let worst = max(abs(level_light - 1.2), max(abs(level_heavy - 1.2), abs(level_after - 1.2)))
let reg_err_pct = 100*worst/1.2
let ready_us = (t_ready - 1u)*1e6
print level_light level_heavy level_after vout_off_v
print ready_us
print reg_err_pct
.endc
