* bgpush: VBG pushed towards VDD by a kit PMOS while regulating, then released

Vsupply vdd 0 {vdd}
Vtrim4 trim4_drive 0 {vdd}
Rtrim4 trim4_drive trim4 1k

* WHOLE REGULATOR ENABLED AT 1 US
Venable enable_drive 0 pwl(0 0 1u 0 1.002u {vdd})
Renable enable_drive enable 1k
Xtie 0 0 vdd vdd on off sky130_fd_sc_hd__conb_1
Xbias enable ib_ota ib_ea ib_fast ib_bleed vdd 0 bias
Xota ta tb vbg ib_ota enable on off vdd 0 bg_ota
Xcore vbg vdiv ta tb off off off off trim4 vdd 0 bg_core
Xfilter vdiv vref enable enable enable vdd 0 ref_filter
Xea vref vout pg ib_ea enable vdd 0 ea
Xpass pg vout vref enable off ib_fast ib_bleed vdd 0 pass_stage
Xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500
Rload vout 0 1.2k

* WIRE LOADS AS IN LDO_ANALOG
Cwire_vbg vbg 0 20f
Cwire_vdiv vdiv 0 15f
Cwire_vref vref 0 40f
Cwire_pg pg 0 60f
Cwire_ib_ota ib_ota 0 10f
Cwire_ib_ea ib_ea 0 20f
Cwire_ib_fast ib_fast 0 20f
Cwire_ib_bleed ib_bleed 0 20f

* PUSH
* The PMOS sources a few hundred uA into VBG for 1 us, which lifts VBG to within a few tens of
* mV of VDD at every corner.
Vpush push_drive 0 pwl(0 {vdd} 12u {vdd} 12.01u 0 13u 0 13.01u {vdd})
Rpush push_drive push_gate 1k
Xpush vbg push_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save v(vbg) vout
tran 5n 30u 0 10n
meas tran vbg_before avg v(vbg) from=10u to=12u
meas tran vbg_pushed max v(vbg) from=12u to=13.2u
meas tran vbg_after avg v(vbg) from=28u to=30u
meas tran vout_after avg v(vout) from=28u to=30u
let outside = (abs(v(vbg) - vbg_before) gt 0.01*vbg_before)*(time gt 13u)
let t_last = vecmax(time*outside)
let t_recover_us = max(0, (t_last - 13.01u)*1e6)
let vbg_push_err_mv = abs(vbg_after - vbg_before)*1000
print vbg_before vbg_pushed vbg_after vout_after
print t_recover_us
print vbg_push_err_mv
.endc
