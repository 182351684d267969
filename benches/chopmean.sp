* chopmean: chopped VOUT in steady state against the mean of the two static phases, and ripple

.include ../cells/ldo_analog.spice
.include analog_on.inc
.param fchop=0.45e6 chop_start=1u

* CHOPPER AT CLK/8, CLK AT THE SLOW END OF ITS RANGE
.include chop_clock.inc

* ON RISES AS READY WOULD, AFTER THE MEAN IS TAKEN
Von on_drive 0 pwl(0 0 {chop_start + 12/fchop} 0 {chop_start + 12/fchop + 2n} {vdd})
Ron on_drive filter_on 1k

* REGULATOR AND LOAD
Xldo vdd 0 vout vout on on on on off filter_on ch1 ch2 off off off off trim4 ldo_analog
Xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500
Rload vout 0 1.2k

.control
save vout ch1

* STATIC PHASES
setplot const
let vout_phase1 = 0
let vout_phase2 = 0
let chop_volts = @vsupply[dc]
op
let vout_phase1 = v(vout)
alter vchop_hold dc = chop_volts
op
let vout_phase2 = v(vout)
alter vchop_hold dc = 0

* CHOPPED TRANSIENT
* The fast filter section is in until ON rises. The regulator settles from the phase 1
* operating point within eight periods, the mean is taken over the next four whole periods,
* before ON, and the ripple over each of the two periods that follow four more.
setplot const
let chop_delay = @vchop_clock[pulse][2]
let period = @vchop_clock[pulse][6]
let mean_from = chop_delay + 8*period
let mean_to = chop_delay + 12*period
let ripple_from = chop_delay + 16*period
let ripple_mid = chop_delay + 17*period
let stop = chop_delay + 18*period
tran 2n $&stop 0 5n
meas tran vout_chopped avg v(vout) from=$&mean_from to=$&mean_to
meas tran high_a max v(vout) from=$&ripple_from to=$&ripple_mid
meas tran low_a min v(vout) from=$&ripple_from to=$&ripple_mid
meas tran high_b max v(vout) from=$&ripple_mid to=$&stop
meas tran low_b min v(vout) from=$&ripple_mid to=$&stop

* FIGURES
* The signed ripple takes the sign of the phase split, so that its spread over mismatch samples
* is the ripple of an offset of that spread.
let vout_static = (vout_phase1 + vout_phase2)/2
let chop_mean_diff_mv = 1000*abs(vout_chopped - vout_static)
let chop_split_mv = 1000*(vout_phase1 - vout_phase2)/2
let phase_split_mv = abs(chop_split_mv)
let ripple_mv = 1000*(high_a - low_a)
if high_b - low_b > high_a - low_a
  let ripple_mv = 1000*(high_b - low_b)
end
let ripple_signed_mv = ripple_mv
if chop_split_mv < 0
  let ripple_signed_mv = -ripple_mv
end
print vout_phase1 vout_phase2 vout_chopped
print chop_split_mv phase_split_mv chop_mean_diff_mv
print ripple_mv ripple_signed_mv
.endc
