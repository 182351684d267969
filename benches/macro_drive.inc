* SIMULATOR TOLERANCES
* The kit's cell netlists carry no junction areas, so their inner nodes hold less charge than the
* default chgtol, and the step control then steps over flop transitions. Without these two options
* the sequencer counted wrongly or cleared itself at clock edges in the macro benches. KLU takes
* the macro's burst from 1012 to 571 s at tt with the same figures.
.option chgtol=1e-16 trtol=1 klu

* SUPPLY, CLOCK, CHOPPER MODE AND STATIC TRIM THROUGH 1 KOHM
* The deck sets chop, 1 for the chopped mode and 0 for the continuous one.
Vsupply vdd 0 {vdd}
Vclock clock_drive 0 pulse(0 {vdd} 0 5n 5n {0.5/fclk - 5n} {1/fclk})
Rclock clock_drive clk 1k
Vchop chop_drive 0 {vdd*chop}
Rchop chop_drive chop 1k
.include trim_code.inc
Xmacro vdd 0 vout en clk chop trim0 trim1 trim2 trim3 trim4 ready livewake_ldo
Xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500
