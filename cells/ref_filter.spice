.subckt ref_filter VDIV VREF SS_N ON VDD VSS

* SS_N COMPLEMENT
XMinvp ss_b SS_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvn ss_b SS_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INPUT SWITCH
* A transmission gate is used because VDIV sits at 1.2 V, where an NMOS alone has too little
* gate drive at VDD = 1.62 V. It stays open in BG so that the bandgap starts without Rf's load.
XMswn VDIV SS_N rf_in VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswp VDIV ss_b rf_in VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RF AND CF
* Rf is 130 kOhm so that VOUT settles before READY at 4.4 MHz with res_high_po 45% high and
* fast transistors at 125 C, where 160 kOhm left READY 0.14 us early. A much faster ramp let an
* earlier error amplifier overshoot at ff, -40 C.
XRf1 rf_in rf_mid VSS sky130_fd_pr__res_high_po w=0.35 l=70   ; half of 130 kOhm
XRf2 rf_mid VREF VSS sky130_fd_pr__res_high_po w=0.35 l=70
XCf VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50               ; 5 pF

* HOLD
XMhold VREF ss_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

Cwire_vref VREF VSS 20f   ; estimated wire load, VREF runs to the ea and the fast path

.ends ref_filter
