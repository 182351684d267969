* pvt: one 27 C trim, then VOUT over supply, load and temperature

.include ../cells/ldo_analog.spice

* SUPPLY AND ENABLES
Vsupply vdd 0 {vdd}
Xtie 0 0 vdd vdd on off sky130_fd_sc_hd__conb_1

.include trim_pins.inc

* REGULATOR AND LOAD
Xldo vdd 0 vout vout on on on on off on on off trim0 trim1 trim2 trim3 trim4 ldo_analog
Xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500
Rload vout 0 1.2k

.control
save vout xldo.pg
.include trim_declare.inc
let supply = @vsupply[dc]
let temperatures = vector(8)
let vout_light = vector(8)
let vout_heavy = vector(8)
let pg_heavy = vector(8)
let index = 0
let celsius = 27
.include trim_search.inc
print trim_code

* SWEEP AT THE ROW'S SUPPLY WITH THE 27 C CODE
alter vsupply dc = supply
let trim_volts = supply
.include trim_apply.inc
let temperatures[0] = -40
let temperatures[1] = -15
let temperatures[2] = 5
let temperatures[3] = 27
let temperatures[4] = 50
let temperatures[5] = 75
let temperatures[6] = 100
let temperatures[7] = 125
while index < 8
  let celsius = temperatures[index]
  option temp = $&celsius
  alter rload = 12k
  op
  let vout_light[index] = v(vout)
  alter rload = 600
  op
  let vout_heavy[index] = v(vout)
  let pg_heavy[index] = v(xldo.pg)
  let index = index + 1
end

* CURVES FOR THE DATASHEET
print temperatures vout_light vout_heavy > pvt_temperature.txt

* FIGURES
let worst_light = max(abs(vecmax(vout_light) - 1.2), abs(vecmin(vout_light) - 1.2))
let worst_heavy = max(abs(vecmax(vout_heavy) - 1.2), abs(vecmin(vout_heavy) - 1.2))
let vout_err_pct = 100*max(worst_light, worst_heavy)/1.2
let slope_uv_per_k = (vout_light[7] - vout_light[0])*1e6/165
let box_tc_ppm = (vecmax(vout_light) - vecmin(vout_light))*1e6/(1.2*165)
let box_spread_mv = (max(vecmax(vout_light), vecmax(vout_heavy)) - min(vecmin(vout_light), vecmin(vout_heavy)))*1000
let pg_min_v = vecmin(pg_heavy)
let load_reg_mv = (vout_light[3] - vout_heavy[3])*1000
print supply
print vout_err_pct
print slope_uv_per_k
print box_tc_ppm
print box_spread_mv
print pg_min_v
print load_reg_mv
.endc
