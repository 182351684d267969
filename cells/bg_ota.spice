.subckt bg_ota TA TB VBG IB EN CH1 CH2 VDD VSS

* ENABLE
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; switches and inverter at minimum size
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOFFD DG EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; holds the driver off
XMOFFO OUT EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMOFFR DGR EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMOFFM DMX EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; DMX would otherwise float
XMOFFA BA EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; branch nodes held whatever the chopper phase
XMOFFC BB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMOFFB IB ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOFFS DA ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; arms the start-up

* BIAS MIRROR
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA diode, long for matching
XMT1 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA tail, which halves the load's share of the offset
XMT2 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT CHOPPER
* Phase 1 (CH1 high) takes TA to pair side A and TB to side B, phase 2 swaps them. Every
* switch is the same lvt transmission gate, so TA and TB see the same resistance and
* junction load ahead of the pair, and each edge turns one gate off and its twin on at the
* same node, which cancels most of the injected charge.
XMIA1N TA CH1 GA VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt, TA is near 0.95 V at 1.62 V and -40 C
XMIA1P TA CH2 GA VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIB1N TB CH1 GB VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIB1P TB CH2 GB VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIA2N TA CH2 GB VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIA2P TA CH1 GB VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIB2N TB CH2 GA VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIB2P TB CH1 GA VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR AND LOAD
* TB reaches the pair through the trim tree and TA through five gates, so input capacitance
* delays TB more. CTA adds to TA what the larger pair adds to TB.
XCTA TA VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 ; 0.39 pF, with CM sets the margin at ff_cold with the switches in
XMIA CA GA TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=15 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6 ; 450 um2 for offset, the most that the TA and TB delays allow
XMIB CB GB TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=15 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
XMCA BA GA CA VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; self-cascode, the long lvt pair alone has a low output resistance
XMCB BB GB CB VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMLA BA DGR VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=20 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; strong inversion and long, so its offset stays below the pair's
XMLB BB DGR VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=20 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* OUTPUT CHOPPER
* The branch nodes BA and BB swap between OUT and the mirror node DMX, so the mirror's diode
* moves from one load to the other and the load offset is chopped with the pair's.
XMOA1N BA CH1 OUT VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt, DMX is near 0.9 V at sf, 1.62 V and -40 C
XMOA1P BA CH2 OUT VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOB1N BB CH1 DMX VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOB1P BB CH2 DMX VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOA2N BA CH2 DMX VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOA2P BA CH1 DMX VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOB2N BB CH2 OUT VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOB2P BB CH1 OUT VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LEVEL SHIFT
* Both mirror gates and the driver gate sit one follower below their drain nodes.
* This keeps the pair out of triode at 1.62 V and -40 C, and OUT tracks DMX
* because the loads and the driver run at the same current density.
* The follower inside the mirror closes a local loop with gain, so DMX carries
* a capacitor that makes it the dominant pole of that loop.
* Each chopper edge moves the branch nodes between OUT and DMX, and the chopped
* mean of VBG moves by about 0.8 mV per mV of OUT - DMX at tt. MF is therefore
* a little wider than a quarter of MFR, which puts OUT 2.5 mV above DMX at tt,
* where that shift is zero.
XMFR1 VDD DMX DGR VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four units at four times the current of MF
XMFR2 VDD DMX DGR VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFR3 VDD DMX DGR VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFR4 VDD DMX DGR VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFRI1 DGR IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; four copies of MFI, 2 uA to slew the load gates
XMFRI2 DGR IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFRI3 DGR IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFRI4 DGR IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCMX DMX VDD sky130_fd_pr__cap_mim_m3_1 W=16 L=16 ; 0.5 pF
XMF VDD OUT DG VSS sky130_fd_pr__nfet_01v8 W=5.2 L=1 nf=1 ad=1.51 as=1.51 pd=11 ps=11 ; sets OUT - DMX, see above
XMFI DG IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 0.5 uA

* CORE DRIVER
XMDRV VBG DG VDD VDD sky130_fd_pr__pfet_01v8 W=6.4 L=2 nf=1 ad=1.86 as=1.86 pd=13.38 ps=13.38 ; 8 times the load W/L, long so that its threshold tracks the L = 20 um loads over the corners
XCM OUT VBG sky130_fd_pr__cap_mim_m3_1 W=14 L=14 ; Miller capacitor, 0.39 pF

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

.ends bg_ota
