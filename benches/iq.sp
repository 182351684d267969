* iq: supply current enabled with no load, CLK running

.include ../cells/livewake_ldo.spice
* The chopper and its drivers run, so the current is that of the costlier mode.
.param fclk=4.4e6 trim_code=16 chop=1
.include macro_drive.inc

* ENABLE, NO LOAD BEYOND THE DOMAIN CAPACITOR
Venable enable_drive 0 pwl(0 0 1u 0 1.002u {vdd})
Renable enable_drive en 1k

.control
save i(vsupply) vout
* The average runs over 16 clock periods, which are two whole chopper periods, from 13.5 us.
* READY rises 50 to 51 clock periods after EN, by 12.6 us at 4.4 MHz, and VOUT has settled
* before it at every corner (ready_after_settle).
let clock = @vclock[pulse]
let window_end = 13.5u + 16*clock[6]
tran 5n $&window_end 0 20n
meas tran supply_avg avg i(vsupply) from=13.5u to=$&window_end
meas tran vout_on avg v(vout) from=13.5u to=$&window_end
let iq_ua = abs(supply_avg)*1e6
print iq_ua
.endc
