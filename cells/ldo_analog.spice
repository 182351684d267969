* FB is brought out so that the loop-gain bench can break the regulator loop there. The macro
* ties it to VOUT.
.subckt ldo_analog VDD VSS VOUT FB EN_BIAS EN_BG EN_EA SS_N PD ON ON_LATE CH1 CH2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* BIAS AND BANDGAP
Xbias EN_BIAS ib_ota ib_ea ib_fast ib_bleed VDD VSS bias
Xcore vbg vdiv ta tb TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS bg_core
Xota ta tb vbg ib_ota EN_BG CH1 CH2 VDD VSS bg_ota

* REFERENCE FILTER AND REGULATOR
Xfilter vdiv vref SS_N ON ON_LATE VDD VSS ref_filter
Xea vref FB pg ib_ea EN_EA VDD VSS ea
Xpass pg VOUT vref EN_EA PD ib_fast ib_bleed VDD VSS pass_stage

* WIRE LOADS, ESTIMATED
Cw_vbg vbg VSS 20f
Cw_vdiv vdiv VSS 15f
Cw_vref vref VSS 40f
Cw_pg pg VSS 60f
Cw_ib_ota ib_ota VSS 10f
Cw_ib_ea ib_ea VSS 20f
Cw_ib_fast ib_fast VSS 20f
Cw_ib_bleed ib_bleed VSS 20f
.ends ldo_analog
