* LDO_ANALOG FOR THE DC BENCHES AND THE PRODUCTION TRIM
* The deck brings the subcircuits and sets 27 C, 1.8 V and 1 mA in its control section. The
* enables are held in the ON state by a kit tie cell, and the trim and chopper pins are driven
* through 1 kOhm. chop = 1 is the chopped mode, the production mode, and 0 the continuous one,
* read through vmode.
* The control pieces address vsupply, rload, vtrim0 to vtrim4, vch1 and vch2.
.param chop=1

* Every operating point of ldo_analog ends in gmin stepping, with the first chopped OTA as with
* the cascoded one, so noopiter skips the direct attempt (pvt at tt, 1.62 V: 39 s before, 32 s
* after, the same figures).
.options noopiter
Vsupply vdd 0 {vdd}
Xtie 0 0 vdd vdd on off sky130_fd_sc_hd__conb_1
Vmode mode 0 {chop}

.include trim_pins.inc
.include chop_pins.inc

Xldo vdd 0 vout vout on on on on off on on ch1 ch2 trim0 trim1 trim2 trim3 trim4 ldo_analog
Xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500
Rload vout 0 1.2k
