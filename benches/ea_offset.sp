* ea_offset: error amplifier offset, VOUT - VREF in the closed loop at 1 mA

.include ../cells/ldo_analog.spice
.include analog_on.inc

* REGULATOR AND LOAD
Xldo vdd 0 vout vout on on on on off on on on off off off off off trim4 ldo_analog
Xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500
Rload vout 0 1.2k

.control
save vout xldo.vref
op
let offset_mv = (v(vout) - v(xldo.vref))*1000
print offset_mv
.endc
