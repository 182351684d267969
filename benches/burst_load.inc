* BURST LOAD: DOMAIN AND KIT NFET MIRROR, 2 MA FROM THE START
* The sink collapses near 0 V, so it loads the wake as the domain would. An operating point takes
* the mirror's first value, 2 mA in all.
Rdomain vout 0 12k
Iramp 0 sink_gate pwl(0 1.9m 17u 1.9m 18u 0 23.5u 0 24.5u 1.9m)
Xsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8
Xsink vout sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8
