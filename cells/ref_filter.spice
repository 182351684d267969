.subckt ref_filter VDIV VREF SS_N ON ON_LATE VDD VSS

* SS_N, ON AND ON_LATE COMPLEMENTS
XMinvp ss_b SS_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvn ss_b SS_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMonp on_b ON VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMonn on_b ON VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlatep late_b ON_LATE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlaten late_b ON_LATE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* JOIN DELAY
* The joining switch closes two inverter delays after bypass B opens, so that rf_out never
* reaches va through the two once ON has opened bypass A.
XMdelay1p late_delayed late_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdelay1n late_delayed late_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdelay2p late_delayed_b late_delayed VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdelay2n late_delayed_b late_delayed VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INPUT SWITCH
* A transmission gate is used because VDIV sits at 1.2 V, where an NMOS alone has too little
* gate drive at VDD = 1.62 V. It stays open in BG so that the bandgap starts without Rf's load.
XMswn VDIV SS_N rf_in VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswp VDIV ss_b rf_in VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FIRST SECTION
* In RAMP both bypasses put C2 beside Cf, and the soft start is set by Rf, VDIV's own source of
* 25 to 30 kOhm and Cf + C2. From ON, Rf2 is added so that the section keeps its time constant
* once C2a has left it. The ripple that C2b keeps half a period later then has the shape of
* the one that C2a kept, and the two still average to the mean.
XRf2 rf_in rf_mid VSS sky130_fd_pr__res_high_po w=0.35 l=31     ; 29 kOhm, (Rs + Rf + Rf2) 10 pF against (Rs + Rf) 15 pF, set in chopmean at ff_cold
XMrf2n rf_in on_b rf_mid VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 1.4 kOhm, small against Rf
XMrf2p rf_in ON rf_mid VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRf rf_mid rf_out VSS sky130_fd_pr__res_high_po w=0.35 l=28    ; 26 kOhm
XCf rf_out VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50            ; 5 pF

* HOLD
* The hold sits ahead of R2 so that its leakage when hot flows through Rf alone. va and VREF
* are held through the bypasses, which are closed whenever SS_N is low.
XMhold rf_out ss_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SECOND SECTION
* R2 C2 is a 4 kHz pole, so the chopper ripple of a 3-sigma OTA offset at CLK/8 stays near a
* quarter of a millivolt at VOUT at ff_cold. C2 is kept at 10 pF because every picofarad of it
* is charged from VDIV in RAMP, and VDIV's droop there sets the soft start.
XR2a rf_out r2_1 VSS sky130_fd_pr__res_high_po w=0.35 l=269   ; sixteen segments, 4 MOhm
XR2b r2_1 r2_2 VSS sky130_fd_pr__res_high_po w=0.35 l=269
XR2c r2_2 r2_3 VSS sky130_fd_pr__res_high_po w=0.35 l=269
XR2d r2_3 r2_4 VSS sky130_fd_pr__res_high_po w=0.35 l=269
XR2e r2_4 r2_5 VSS sky130_fd_pr__res_high_po w=0.35 l=269
XR2f r2_5 r2_6 VSS sky130_fd_pr__res_high_po w=0.35 l=269
XR2g r2_6 r2_7 VSS sky130_fd_pr__res_high_po w=0.35 l=269
XR2h r2_7 r2_8 VSS sky130_fd_pr__res_high_po w=0.35 l=269
XR2i r2_8 r2_9 VSS sky130_fd_pr__res_high_po w=0.35 l=269
XR2j r2_9 r2_10 VSS sky130_fd_pr__res_high_po w=0.35 l=269
XR2k r2_10 r2_11 VSS sky130_fd_pr__res_high_po w=0.35 l=269
XR2l r2_11 r2_12 VSS sky130_fd_pr__res_high_po w=0.35 l=269
XR2m r2_12 r2_13 VSS sky130_fd_pr__res_high_po w=0.35 l=269
XR2n r2_13 r2_14 VSS sky130_fd_pr__res_high_po w=0.35 l=269
XR2o r2_14 r2_15 VSS sky130_fd_pr__res_high_po w=0.35 l=269
XR2p r2_15 va VSS sky130_fd_pr__res_high_po w=0.35 l=269

* C2 HALVES
* READY rises on a chopper edge and ON_LATE on the next one, so the two halves keep values of
* the ripple half a period apart, whose average is the chopped mean. C2b is the one on VREF,
* so VREF keeps following the soft start until ON_LATE instead of holding C2a's sample.
XC2a va VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50     ; 5 pF
XC2b VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50   ; 5 pF, equal to C2a
XCload va VSS sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66 ; 0.15 pF, about what the ea and fast-path gates and the route add to VREF

* BYPASSES AND JOINING SWITCH
* Bypass A is closed until ON and bypass B until ON_LATE, so each half follows the soft start.
* The gates are lvt because VREF is at 1.2 V, where a pfet_01v8 at 1.62 V and -40 C barely
* conducts. The joining switch equals the bypasses, so the charge that it takes from the
* halves when it closes matches what the two bypasses leave on them when they open.
XMbyan rf_out on_b va VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; each for its 5 pF half, small for the leakage through R2 when hot
XMbyap rf_out ON va VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbybn rf_out late_b VREF VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbybp rf_out ON_LATE VREF VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMjoinn va late_delayed VREF VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMjoinp va late_delayed_b VREF VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Cwire_vref VREF VSS 20f   ; estimated wire load, VREF runs to the ea and the fast path
Cwire_va va VSS 10f       ; estimated wire load between the halves

.ends ref_filter
