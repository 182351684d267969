* iq_blocks: the macro's quiescent current and its share by block, CLK running

.include ../cells/livewake_ldo.spice
.param fclk=4.4e6 trim_code=16 chop=1
.include macro_drive.inc

* ENABLE, NO LOAD BEYOND THE DOMAIN CAPACITOR
Venable enable_drive 0 pwl(0 0 1u 0 1.002u {vdd})
Renable enable_drive en 1k

* BLOCK COPIES ON AMMETERS
* The breakdown comes from a second set of the blocks with a supply of its own, so that the
* macro's own current is still printed beside it. The copies' chopper and reference filter
* follow the copied sequencer. The bleeder draws from VOUT, not VDD, so it is read from
* its device current and taken out of the pass stage's share.
Vcopy vdd_copy 0 {vdd}
Vmeter_bias vdd_copy vdd_bias 0
Vmeter_bandgap vdd_copy vdd_bandgap 0
Vmeter_filter vdd_copy vdd_filter 0
Vmeter_ea vdd_copy vdd_ea 0
Vmeter_pass vdd_copy vdd_pass 0
Vmeter_seq vdd_copy vdd_seq 0
Xtie_copy 0 0 vdd_copy vdd_copy on_copy off_copy sky130_fd_sc_hd__conb_1
Xbias_copy on_copy ib_ota ib_ea ib_fast ib_bleed vdd_bias 0 bias
Xcore_copy vbg vdiv ta tb trim0 trim1 trim2 trim3 trim4 vdd_bandgap 0 bg_core
Xota_copy ta tb vbg ib_ota on_copy seq_ch1 seq_ch2 vdd_bandgap 0 bg_ota
Xfilter_copy vdiv vref on_copy seq_ready seq_on_late vdd_filter 0 ref_filter
Xea_copy vref vout_copy pg ib_ea on_copy vdd_ea 0 ea
Xpass_copy pg vout_copy vref on_copy off_copy ib_fast ib_bleed vdd_pass 0 pass_stage
Xcload_copy vout_copy 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500
Rclock_copy clock_drive clk_copy 1k
Renable_copy enable_drive en_copy 1k
Rchop_copy chop_drive chop_copy 1k
Xseq_copy en_copy clk_copy chop_copy seq_bias seq_bg seq_ea seq_ss seq_pd seq_ready seq_on_late seq_ch1 seq_ch2 vdd_seq 0 ldo_seq
Cseq_bias seq_bias 0 15f
Cseq_bg seq_bg 0 15f
Cseq_ea seq_ea 0 25f
Cseq_ss seq_ss 0 15f
Cseq_pd seq_pd 0 15f
Cseq_on_late seq_on_late 0 15f
Cseq_ch1 seq_ch1 0 30f
Cseq_ch2 seq_ch2 0 30f

.control
save i(vsupply) vout i(vmeter_bias) i(vmeter_bandgap) i(vmeter_filter) i(vmeter_ea) i(vmeter_pass) i(vmeter_seq) @m.xpass_copy.xmbleed.msky130_fd_pr__nfet_01v8[id]
let clock = @vclock[pulse]
let window_end = 20u + 32*clock[6]
tran 5n $&window_end 0 20n
meas tran supply_avg avg i(vsupply) from=20u to=$&window_end
meas tran vout_on avg v(vout) from=20u to=$&window_end
let iq_ua = abs(supply_avg)*1e6
print iq_ua

* BREAKDOWN BY BLOCK
let bleed_current = @m.xpass_copy.xmbleed.msky130_fd_pr__nfet_01v8[id]
meas tran bias_avg avg i(vmeter_bias) from=20u to=$&window_end
meas tran bandgap_avg avg i(vmeter_bandgap) from=20u to=$&window_end
meas tran filter_avg avg i(vmeter_filter) from=20u to=$&window_end
meas tran ea_avg avg i(vmeter_ea) from=20u to=$&window_end
meas tran pass_avg avg i(vmeter_pass) from=20u to=$&window_end
meas tran bleed_avg avg bleed_current from=20u to=$&window_end
meas tran seq_avg avg i(vmeter_seq) from=20u to=$&window_end
let iq_bias_ua = abs(bias_avg)*1e6
let iq_bandgap_ua = abs(bandgap_avg)*1e6
let iq_filter_ua = abs(filter_avg)*1e6
let iq_ea_ua = abs(ea_avg)*1e6
let iq_bleed_ua = abs(bleed_avg)*1e6
let iq_fast_ua = abs(pass_avg)*1e6 - iq_bleed_ua
let iq_seq_ua = abs(seq_avg)*1e6
let iq_blocks_ua = iq_bias_ua + iq_bandgap_ua + iq_filter_ua + iq_ea_ua + iq_bleed_ua + iq_fast_ua + iq_seq_ua
print iq_bias_ua iq_bandgap_ua iq_filter_ua iq_ea_ua iq_fast_ua iq_bleed_ua iq_seq_ua iq_blocks_ua
.endc
