.subckt ref_filter VDIV VREF SS_N ON VDD VSS

* SS_N AND ON COMPLEMENTS
XMinvp ss_b SS_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvn ss_b SS_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMonp on_b ON VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMonn on_b ON VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INPUT SWITCH
* A transmission gate is used because VDIV sits at 1.2 V, where an NMOS alone has too little
* gate drive at VDD = 1.62 V. It stays open in BG so that the bandgap starts without Rf's load.
XMswn VDIV SS_N rf_in VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswp VDIV ss_b rf_in VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FIRST SECTION
* In RAMP the bypass puts C2 beside Cf, so Rf is sized against Cf + C2 and the bypass
* resistance for about the soft start of 130 kOhm and 5 pF that READY is timed against.
XRf rf_in rf_out VSS sky130_fd_pr__res_high_po w=0.35 l=28   ; 26 kOhm
XCf rf_out VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50           ; 5 pF

* HOLD
* The hold sits ahead of R2 so that its leakage when hot flows through Rf alone. VREF is held
* through the bypass, which is closed whenever SS_N is low.
XMhold rf_out ss_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SECOND SECTION
* R2 C2 is a 10.6 kHz pole against the chopper ripple at CLK/4 and the bandgap noise.
XR2a rf_out r2_1 VSS sky130_fd_pr__res_high_po w=0.35 l=134.5   ; eight segments, 1 MOhm
XR2b r2_1 r2_2 VSS sky130_fd_pr__res_high_po w=0.35 l=134.5
XR2c r2_2 r2_3 VSS sky130_fd_pr__res_high_po w=0.35 l=134.5
XR2d r2_3 r2_4 VSS sky130_fd_pr__res_high_po w=0.35 l=134.5
XR2e r2_4 r2_5 VSS sky130_fd_pr__res_high_po w=0.35 l=134.5
XR2f r2_5 r2_6 VSS sky130_fd_pr__res_high_po w=0.35 l=134.5
XR2g r2_6 r2_7 VSS sky130_fd_pr__res_high_po w=0.35 l=134.5
XR2h r2_7 VREF VSS sky130_fd_pr__res_high_po w=0.35 l=134.5
XC2a VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50   ; three of 5 pF
XC2b VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2c VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* BYPASS
* Closed until ON, so C2 follows the soft start and holds VDIV when R2 is switched in. The
* gate is lvt because VREF is at 1.2 V, where a pfet_01v8 at 1.62 V and -40 C barely conducts.
XMbyn rf_out on_b VREF VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbyp rf_out ON VREF VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

Cwire_vref VREF VSS 20f   ; estimated wire load, VREF runs to the ea and the fast path

.ends ref_filter
