* LOOP FIGURES
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt loop_db loop_phase
let pm_deg = 180 + phase_ugf
let ugf_khz = ugf/1000
let gain_margin_db = -db_f180
print loop_dc_db
print ugf_khz
print pm_deg
if f180 > 0
  print gain_margin_db
else
  echo "loop phase stays above -180 degrees up to 100 MHz"
end
