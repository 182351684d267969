* noise: output noise of the regulator, ON, 10 Hz to 100 kHz

.include ../cells/ldo_analog.spice
.param iload=2m
Vsupply vdd 0 dc {vdd} ac 1
Xtie 0 0 vdd vdd on off sky130_fd_sc_hd__conb_1
Vtrim4 trim4_drive 0 {vdd}
Rtrim4 trim4_drive trim4 1k

* REGULATOR AND LOAD
* The load resistor is noiseless because in use the domain's own current sets the load.
Xldo vdd 0 vout vout on on on on off on on on off off off off off trim4 ldo_analog
Xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500
Rload vout 0 {1.2/iload} noisy=0

.control
noise v(vout) vsupply dec 20 10 100k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt onoise_spectrum
* Points at 20 a decade from 10 Hz: index 20 is 100 Hz, 60 is 10 kHz.
let density_100hz_nv = onoise_spectrum[20]*1e9
let density_10khz_nv = onoise_spectrum[60]*1e9
print density_100hz_nv density_10khz_nv
setplot noise2
let noise_uv_rms = onoise_total*1e6
print noise_uv_rms

* SHARE OF THE REFERENCE
* The same band at VREF, which the error amplifier copies to VOUT with its own noise added.
noise v(xldo.vref) vsupply dec 20 10 100k
setplot noise4
let vref_noise_uv_rms = onoise_total*1e6
print vref_noise_uv_rms
.endc
