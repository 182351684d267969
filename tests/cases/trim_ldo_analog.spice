* Stands in for ldo_analog in the production trim cases run by ngspice: VOUT follows a straight
* table (1.1550 V at code 0, 2.8 mV a code) read from the trim pins, 3 mV higher in chopper
* phase 1 and 3 mV lower in phase 2.
.subckt ldo_analog VDD VSS VOUT FB EN_BIAS EN_BG EN_EA SS_N PD ON ON_LATE CH1 CH2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Bout VOUT VSS V = 1.155 + 0.0028*((v(TRIM0) > 0.9 ? 1 : 0) + (v(TRIM1) > 0.9 ? 2 : 0) + (v(TRIM2) > 0.9 ? 4 : 0)
+ + (v(TRIM3) > 0.9 ? 8 : 0) + (v(TRIM4) > 0.9 ? 16 : 0)) + 0.003*((v(CH1) > 0.9 ? 1 : 0) - (v(CH2) > 0.9 ? 1 : 0))
.ends ldo_analog
