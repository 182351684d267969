* burst: 27 C trim, then wake, load 0.1 to 2 mA and back, and shut down at the corner

.include ../cells/livewake_ldo.spice
.param fclk=4e6 chop=0

* SIMULATOR TOLERANCES, AS IN THE OTHER MACRO BENCHES
.option chgtol=1e-16 trtol=1 klu

* MACRO WITH ITS CLOCK, ENABLE AND DOMAIN LOAD
Vmacro vdd 0 {vdd}
Vclock clock_drive 0 pulse(0 {vdd} 0 5n 5n {0.5/fclk - 5n} {1/fclk})
Rclock clock_drive clk 1k
Venable enable_drive 0 pwl(0 0 1u 0 1.002u {vdd} 30u {vdd} 30.002u 0)
Renable enable_drive en 1k
Vchop chop_drive 0 {vdd*chop}
Vmode mode 0 {chop}
Rchop chop_drive chop 1k
Xmacro vdd 0 domain en clk chop trim0 trim1 trim2 trim3 trim4 ready livewake_ldo
Xcload domain 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500
Rdomain domain 0 12k

* LOAD STEP BY A KIT NFET MIRROR
Iramp 0 sink_gate pwl(0 0 16u 0 17u 1.9m 23u 1.9m 24u 0)
Xsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8
Xsink domain sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8

* TRIM PINS, SHARED WITH THE COPY THAT THE PRODUCTION TRIM MEASURES IN BOTH CHOPPER PHASES
.include trim_pins.inc
.include chop_pins.inc

* TRIM COPY, UNPOWERED DURING THE BURST
* The code is searched on this copy of ldo_analog, because an operating point of the macro
* itself leaves the sequencer's flops undefined. With nominal devices the copy is the same part.
* Under mismatch it would be another part, so burst must not be given samples.
Vsupply copy_vdd 0 0
Xtie 0 0 copy_vdd copy_vdd on off sky130_fd_sc_hd__conb_1
Xcopy copy_vdd 0 vout vout on on on on off on on ch1 ch2 trim0 trim1 trim2 trim3 trim4 ldo_analog
Rload vout 0 1.2k

.control
save domain ready vout
.include trim_declare.inc
let chop_pins = 1
let chop_chopped = @vmode[dc]
let corner_celsius = $temp
let supply = @vmacro[dc]
.include trim_search.inc
print trim_code

* BURST AT THE CORNER WITH THAT CODE
alter vsupply dc = 0
let trim_volts = supply
.include trim_apply.inc
option temp = $&corner_celsius
tran 5n 32u 0 20n
meas tran level_light avg v(domain) from=14.5u to=16u
meas tran level_heavy avg v(domain) from=21.5u to=23u
meas tran level_after avg v(domain) from=28.5u to=30u
meas tran vout_off_v avg v(domain) from=31.5u to=32u
let half_supply = supply/2
meas tran t_ready when v(ready)=$&half_supply rise=1
let worst = max(abs(level_light - 1.2), max(abs(level_heavy - 1.2), abs(level_after - 1.2)))
let reg_err_pct = 100*worst/1.2
let ready_us = (t_ready - 1u)*1e6
print ready_us
print reg_err_pct
.endc
