* TRIM VARIABLES
* Vectors made in the constants plot outlive the plots of later analyses, so every variable that
* a search carries from one operating point to the next is declared there first.
setplot const
let trim_try = 16
let trim_rest = 0
let trim_bit = 0
let trim_volts = 1.8
let trim_low = 0
let trim_high = 31
let trim_steps = 0
let trim_error_low = 0
let trim_error_high = 0
let trim_code = 16
let trim_vout = 0
let trim_vout_phase1 = 0
let trim_vout_phase2 = 0
let trim_low_known = 0
let trim_high_known = 0
let trim_low_v = 0
let trim_low_v1 = 0
let trim_low_v2 = 0
let trim_high_v = 0
let trim_high_v1 = 0
let trim_high_v2 = 0
.include chop_declare.inc
