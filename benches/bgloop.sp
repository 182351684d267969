* bgloop: bandgap loop gain broken at VBG between the core driver and the core

.include analog_on.inc

* ANALOG SECTION WITH THE PROBE IN VBG
Xbias on ib_ota ib_ea ib_fast ib_bleed vdd 0 bias
Xota ta tb probe_x ib_ota on on off vdd 0 bg_ota
Xcore probe_y vdiv ta tb off off off off trim4 vdd 0 bg_core
Vprobe probe_y probe_x dc 0 ac 0
Iprobe 0 probe_y dc 0 ac 0
Xfilter vdiv vref on on vdd 0 ref_filter
Xea vref vout pg ib_ea on vdd 0 ea
Xpass pg vout vref on off ib_fast ib_bleed vdd 0 pass_stage
Xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500
Rload vout 0 1.2k

.control
save probe_x probe_y i(vprobe)
.include loop_gain.inc
.include loop_report.inc
.endc
