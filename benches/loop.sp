* loop: regulator loop gain broken at FB, fast path in place

.include ../cells/ldo_analog.spice
.param iload=2m
.include analog_on.inc

* REGULATOR, PROBE AND LOAD
Xldo vdd 0 probe_x probe_y on on on on off on on on off off off off off trim4 ldo_analog
Vprobe probe_y probe_x dc 0 ac 0
Iprobe 0 probe_y dc 0 ac 0
Xcload probe_x 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500
Rload probe_x 0 {1.2/iload}

.control
save probe_x probe_y i(vprobe)
.include loop_gain.inc
.include loop_report.inc
.endc
