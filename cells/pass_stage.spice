.subckt pass_stage PG VOUT VREF EN_EA PD IB_FAST IB_BLEED VDD VSS

* EN_EA COMPLEMENT
XMinvp en_b EN_EA VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvn en_b EN_EA VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PASS DEVICE
XMpass0 VOUT PG VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=200 nf=10 ad=58 as=58 pd=401 ps=401   ; 2 mA at 1.62 V, ss
XMpass1 VOUT PG VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=200 nf=10 ad=58 as=58 pd=401 ps=401
XMpass2 VOUT PG VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=200 nf=10 ad=58 as=58 pd=401 ps=401
XMpass3 VOUT PG VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=200 nf=10 ad=58 as=58 pd=401 ps=401
XMpass4 VOUT PG VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=200 nf=10 ad=58 as=58 pd=401 ps=401
XMpass5 VOUT PG VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=200 nf=10 ad=58 as=58 pd=401 ps=401
XMpass6 VOUT PG VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=200 nf=10 ad=58 as=58 pd=401 ps=401
XMpass7 VOUT PG VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=200 nf=10 ad=58 as=58 pd=401 ps=401
XMpass8 VOUT PG VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=200 nf=10 ad=58 as=58 pd=401 ps=401
XMpass9 VOUT PG VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=200 nf=10 ad=58 as=58 pd=401 ps=401
Cwire_pg PG VSS 50f   ; estimated wire load, PG spans the pass array

* COMPENSATION
* Cc is a plain Miller capacitor to VOUT. Returned to a cascode node of the ea instead, it needs
* an ea gm near 5 uS to stay stable at 2 mA, and the ea offset then grows to tens of mV.
XCc PG VOUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100   ; 20 pF, unity gain near 0.2 MHz

* GATE HOLD
XMhold PG EN_EA VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BLEEDER
XMbdiode IB_BLEED IB_BLEED VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 2 uA
XMboff IB_BLEED en_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbleed VOUT IB_BLEED VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=17 nf=1 ad=4.93 as=4.93 pd=35.58 ps=35.58   ; 20 uA keeps the pass device gm up at light load, W trimmed for its higher Vds

* PULL-DOWN
XMpd VOUT PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FAST PATH BIAS
XMfdiode IB_FAST IB_FAST VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 1 uA
XMfoff IB_FAST en_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMftail ftail IB_FAST VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfrefd droop IB_FAST VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; half the tail
XMfrefr rise IB_FAST VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; a fifth of the tail, by length because narrow devices track poorly

* FAST PATH PAIR
* The VOUT side is twice as wide, so at rest the VREF side carries a third of the tail. The
* droop and rise outputs stay dead until VOUT leaves a window of about 24 mV either side of
* VREF, so the path adds no gm to the loop at its operating point.
XMfa fmir VREF ftail VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfb1 VDD VOUT ftail VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfb2 VDD VOUT ftail VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfmd fmir fmir VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfmod droop fmir VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfmor rise fmir VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DROOP OUTPUT
XMfdd droop droop VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMfds PG droop VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=21 nf=1 ad=6.09 as=6.09 pd=42.58 ps=42.58   ; 50 times the excess, 25 uA at most
XMfdoff droop en_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* RISE OUTPUT
* At rest the rise mirror leaves only about 30 mV of source-gate voltage on XMfrs. A standard
* pfet_01v8 of this size leaked 0.46 uA onto PG there at ff and 125 C, which took the loop gain to
* 22 dB, so the pair is high-Vt. A longer standard device stopped the leak but let the release
* overshoot grow by 30 mV.
XMfrd rise rise VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* XMfrs was 50 times the diode. It then held PG near VDD after the load release until VOUT was
* back inside the window, and VOUT fell 37 mV below its settled level at ss, 125 C before the loop
* took over. At 12 times the dip stays within 15 mV and the release peak grows by about 20 mV.
XMfrs PG rise VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; 12 times the deficit, 2.5 uA at most
XMfroff rise EN_EA VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends pass_stage
