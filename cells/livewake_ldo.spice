.include ldo_analog.spice
.include ../build/ldo_seq.spice

.subckt livewake_ldo VDD VSS VOUT EN CLK CHOP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 READY
Xseq EN CLK CHOP en_bias en_bg en_ea ss_n pd READY on_late ch1 ch2 VDD VSS ldo_seq
Xanalog VDD VSS VOUT VOUT en_bias en_bg en_ea ss_n pd READY on_late ch1 ch2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ldo_analog

* ENABLE ROUTES, ESTIMATED
Cw_en_bias en_bias VSS 15f
Cw_en_bg en_bg VSS 15f
Cw_en_ea en_ea VSS 25f
Cw_ss_n ss_n VSS 15f
Cw_pd pd VSS 15f
Cw_on_late on_late VSS 15f
Cw_ch1 ch1 VSS 30f
Cw_ch2 ch2 VSS 30f
.ends livewake_ldo
