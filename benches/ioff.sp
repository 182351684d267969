* ioff: supply current with EN low and CLK running

.include ../cells/livewake_ldo.spice
.param fclk=4.4e6 trim_code=16 chop=1
.include macro_drive.inc

* ENABLE HELD LOW, DOMAIN LOAD
Venable enable_drive 0 0
Renable enable_drive en 1k
Rload vout 0 12k

.control
save i(vsupply) vout
let clock = @vclock[pulse]
let window_end = 2u + 16*clock[6]
tran 5n $&window_end 0 10n
meas tran supply_avg avg i(vsupply) from=2u to=$&window_end
meas tran vout_off max v(vout) from=2u to=$&window_end
let ioff_ua = abs(supply_avg)*1e6
print ioff_ua
.endc
