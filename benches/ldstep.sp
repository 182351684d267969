* ldstep: load step 0.1 to 2 mA and back with 1 us edges

.include ../cells/ldo_analog.spice
.include analog_on.inc
.param fchop=0.45e6 chop_start=0

* CHOPPER AT CLK/8, CLK AT THE SLOW END OF ITS RANGE
.include chop_clock.inc

* REGULATOR IN ITS ON STATE, CHOPPED
Xldo vdd 0 vout vout on on on on off on on ch1 ch2 off off off off trim4 ldo_analog
Xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500

* LOAD: A KIT NFET MIRROR, SO THE SINK COLLAPSES NEAR 0 V
Iramp 0 sink_gate pwl(0 100u 5u 100u 6u 2m 26u 2m 27u 100u)
Xsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8
Xsink vout sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8

.control
save vout i(vsupply)
tran 5n 45u 0 10n
set wr_singlescale
set wr_vecnames
wrdata ldstep_wave.txt v(vout)
meas tran vout_before avg v(vout) from=4u to=5u
meas tran vout_low min v(vout) from=5u to=26u
meas tran vout_heavy avg v(vout) from=24u to=26u
meas tran vout_high max v(vout) from=26u to=45u
meas tran vout_light avg v(vout) from=43u to=45u
meas tran vout_dip min v(vout) from=28u to=45u
let undershoot_mv = 1000*(vout_before - vout_low)
let overshoot_mv = 1000*(vout_high - vout_heavy)

* RELEASE, BOTH WAYS FROM THE SETTLED LIGHT-LOAD LEVEL
let release_rise_mv = 1000*(vout_high - vout_light)
let release_dip_mv = 1000*(vout_light - vout_dip)
print undershoot_mv
print overshoot_mv
print release_rise_mv release_dip_mv
.endc
