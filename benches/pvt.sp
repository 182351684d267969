* pvt: one 27 C trim, then VOUT over supply, load and temperature

.include ../cells/ldo_analog.spice
.include ldo_dc.inc

.control
save vout xldo.pg
.include trim_declare.inc
let chop_pins = 1
let chop_chopped = @vmode[dc]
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
let chop_volts = supply
.include trim_apply.inc
let temperatures[0] = -40
let temperatures[1] = -15
let temperatures[2] = 5
let temperatures[3] = 27
let temperatures[4] = 50
let temperatures[5] = 75
let temperatures[6] = 100
let temperatures[7] = 125
set chop_aux_node = xldo.pg
while index < 8
  let celsius = temperatures[index]
  option temp = $&celsius
  alter rload = 12k
  .include chop_op.inc
  let vout_light[index] = chop_v
  alter rload = 600
  .include chop_op.inc
  let vout_heavy[index] = chop_v
  let pg_heavy[index] = chop_aux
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
