* Stands in for the kit's tie cell and MIM capacitor in the production trim cases run by ngspice
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
Rhigh VPWR HI 100
Rlow LO VGND 100
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
C1 c0 c1 1p
.ends
