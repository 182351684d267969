.subckt bg_ota TA TB VBG IB EN CH1 CH2 VDD VSS

* ENABLE
* With EN low the PMOS cascodes' gates sit at VDD, so they switch the load branches off, and
* DMX and DGR are parked low, so the loads charge DMX as soon as the cascodes conduct.
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; switches and inverter at minimum size
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOFFD DG EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; holds the driver off
XMOFFO OUT EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMOFFP VCP EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMOFFN VNP EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMOFFR DGR ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOFFM DMX ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOFFB IB ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOFFS DA ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; arms the start-up

* LEAKAGE TWINS
* OUT and DMX each carry one off pfet to VDD and one off nfet to VSS. With only the enable
* switches, their leakage differed by about 1 nA at ss_hot, 70 uV at the OTA input.
XMLKO OUT VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; twin of XMOFFM
XMLKM DMX VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twin of XMOFFO

* BIAS MIRROR
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA diode, long for matching
XMT1 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA for the pair
XMT2 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; takes back what XMDN feeds into the tail

* CASCODE BIAS
* VCP is one long lvt diode below VDD, so the loads keep 0.29 to 0.45 V across them from
* 1.62 V cold to 1.98 V. VCN is a long narrow lvt diode above the tail, so the pair's drains
* follow the input common mode and stay 0.27 to 0.46 V above the tail.
XMBP VCP IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 uA
XMDP VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong inversion, sets the loads' drain
XMBN VNP IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 uA
XMDNP VNP VNP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; its own diode, so the VCP kick leaves VCN alone
XMSN VCN VNP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN VCN VCN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; low density against the cascodes

* NON-OVERLAP
* Cross-coupled NOR gates make Q1 and Q2 from CH1 and CH2, so one phase ends before the
* other begins. Q1B and Q2B drive the PMOS switches.
XMNO1A N1 CH2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; logic at minimum size
XMNO1B N1 Q2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPO1A NP1 CH2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; long, sets the gap
XMPO1B N1 Q2 NP1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNI1A Q1B N1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPI1A Q1B N1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNI1B Q1 Q1B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPI1B Q1 Q1B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNO2A N2 CH1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNO2B N2 Q1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPO2A NP2 CH1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPO2B N2 Q1 NP2 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNI2A Q2B N2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPI2A Q2B N2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNI2B Q2 Q2B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPI2B Q2 Q2B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* INPUT CHOPPER
* Phase 1 (CH1 high) takes TA to pair side A and TB to side B, phase 2 swaps them. Every
* switch is the same lvt transmission gate, so TA and TB see the same resistance. The gates
* are narrow because their charge moves the chopped mean: at ss_cold it went from -0.02 mV
* with W = 1 um to -0.10 mV with 2 um and -0.44 mV with 4 um.
XMIA1N TA Q1 GA VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt, TA is near 0.94 V at 1.62 V and -40 C
XMIA1P TA Q1B GA VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same width as the nfet, so their overlap charges cancel
XMIB1N TB Q1 GB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIB1P TB Q1B GB VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIA2N TA Q2 GB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIA2P TA Q2B GB VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIB2N TB Q2 GA VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIB2P TB Q2B GA VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* TB reaches the pair through the trim tree and TA through five gates, so input capacitance
* delays TB more. CTA adds to TA what the pair adds to TB. Each chopper edge moves the pair's
* gate charge between TA and TB, which slows the chopped bandgap loop several times against the
* static one; the area is the balance of that against the continuous mode's offset.
XCTA TA VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 ; 0.39 pF
XMIA CA GA TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=24.5 L=12.25 nf=1 ad=7.1 as=7.1 pd=49.58 ps=49.58 ; 300 um2, 0.46 mV sigma; 450 um2 woke too slowly at CLK 4.4 MHz, 220 um2 started too slowly
XMIB CB GB TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=24.5 L=12.25 nf=1 ad=7.1 as=7.1 pd=49.58 ps=49.58
XMCA XA GA CA VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; self-cascode, the long lvt pair alone has a low output resistance
XMCB XB GB CB VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6

* PAIR SIDE OUTPUT CHOPPER
* The pair's drain currents swap at the NMOS cascodes' sources. The side that TA drives
* always feeds OUT's cascode.
XMXA1 XA Q1 SO VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; single nfet, the node sits near 0.7 V
XMXB1 XB Q1 SM VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXB2 XB Q2 SO VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXA2 XA Q2 SM VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS CASCODES
XMNO OUT VCN SO VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 1.7 mV sigma of mismatch (40 samples)
XMNM DMX VCN SM VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* LOADS
XMLA PA DGR VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=20 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; strong inversion and long, so its offset stays below the pair's
XMLB PB DGR VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=20 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* LOAD SIDE OUTPUT CHOPPER
XMPA1 PA Q1B QO VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; single pfet, the node sits near VDD
XMPB1 PB Q1B QM VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB2 PB Q2B QO VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA2 PA Q2B QM VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS CASCODES
XMPO OUT VCP QO VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt and wide, 0.6 V less source-gate voltage than XMDP
XMPM DMX VCP QM VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* LEVEL SHIFT
* Both mirror gates and the driver gate sit one follower below their drain nodes. This keeps
* the pair out of triode at 1.62 V and -40 C, and OUT tracks DMX because the loads and the
* driver run at the same current density. The follower inside the mirror closes a local loop
* with gain, so DMX carries a capacitor that makes it the dominant pole of that loop.
XMFR1 VDD DMX DGR VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four units at four times the current of MF
XMFR2 VDD DMX DGR VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFR3 VDD DMX DGR VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFR4 VDD DMX DGR VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFRI1 DGR IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; four copies of MFI, 2 uA to slew the load gates
XMFRI2 DGR IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFRI3 DGR IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFRI4 DGR IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCMX DMX VDD sky130_fd_pr__cap_mim_m3_1 W=16 L=16 ; 0.5 pF
XMF VDD OUT DG VSS sky130_fd_pr__nfet_01v8 W=5.2 L=1 nf=1 ad=1.51 as=1.51 pd=11 ps=11 ; a little above a quarter of MFR, OUT within a few mV of DMX
XMFI DG IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 0.5 uA

* CORE DRIVER
* The resistor in series with CM puts a zero near 3 MHz. Without it the cascoded OTA's
* higher gain let VBG fall well below its level after the start-up overshoot.
XMDRV VBG DG VDD VDD sky130_fd_pr__pfet_01v8 W=6.4 L=2 nf=1 ad=1.86 as=1.86 pd=13.38 ps=13.38 ; 8 times the load W/L, long so that its threshold tracks the L = 20 um loads over the corners
XCM OUT CMR sky130_fd_pr__cap_mim_m3_1 W=13 L=13 ; Miller capacitor, 0.34 pF
XRCM CMR VBG VSS sky130_fd_pr__res_high_po_0p35 l=160 ; about 150 kOhm

* START-UP
* The release senses the Q1 branch current as the drop across R1a (VBG - TA), so
* current taken by the divider or by a load on VDIV cannot end the start-up early.
XMDT DTAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; about 0.25 uA
XMDA1 DA TA DTAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; four units against one trip near 60 mV
XMDA2 DA TA DTAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDA3 DA TA DTAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDA4 DA TA DTAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB DB VBG DTAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The mirror is lvt so that DB stays above TA less an nfet threshold with VBG near VDD.
* With pfet_01v8 DB sat near 0.5 V at sf, 1.62 V and -40 C, the TA devices took the tail
* back, and the start-up held VBG at 1.54 V.
XMDLB DB DB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long against leakage when hot
XMDLA DA DB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDK DA IB DK VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; about 25 nA, holds DA low against the mirror's leakage at zero current
XMDK2 DK IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; stacked, the kit has no longer nfet_01v8
XMHP HOLD DA VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMHN HOLD DA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, so the trip sits high
XMSU OUT HOLD SINK VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSI SINK IB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 8 uA pull on OUT
XMSM DMX HOLD SINKM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; brings the mirror to its operating point before the release
XMSMI SINKM IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CASCODE KICKS
* Until the release, VCP is pulled low and VCN is fed from VDD, so both cascodes conduct
* before the bias mirrors settle. Each kick is in series with an enable switch, so nothing
* conducts while EN is low.
XMKP1 KP EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKP2 VCP HOLD KP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; outpulls XMDP by far
XMKN1 KN ENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMKN2 VCN DA KN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, a stronger kick starves the pair through XMDN

.ends bg_ota
