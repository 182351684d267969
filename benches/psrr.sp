* psrr: VDD to VOUT at 100 kHz

.include ../cells/ldo_analog.spice
.param iload=2m
Vsupply vdd 0 dc {vdd} ac 1
Xtie 0 0 vdd vdd on off sky130_fd_sc_hd__conb_1
Vtrim4 trim4_drive 0 {vdd}
Rtrim4 trim4_drive trim4 1k

* REGULATOR AND LOAD
Xldo vdd 0 vout vout on on on on off on on on off off off off off trim4 ldo_analog
Xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500
Rload vout 0 {1.2/iload}

.control
save vout
ac dec 20 100 10meg
let rejection_db = -db(v(vout))
set wr_singlescale
set wr_vecnames
wrdata psrr_curve.txt rejection_db
meas ac psrr_db find rejection_db at=100k
meas ac psrr_1k_db find rejection_db at=1k
meas ac psrr_1meg_db find rejection_db at=1meg
.endc
