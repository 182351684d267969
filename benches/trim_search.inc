* PRODUCTION TRIM
* Binary search for the code that brings VOUT nearest 1.200 V at 27 C, 1.8 V and 1 mA, then the
* nearer of the two codes that bracket it. VOUT rises with the code. A chopped part is judged by
* the mean of its two static phases, and trim_vout_phase1 and trim_vout_phase2 keep each phase
* at the chosen code.
* The deck names the regulator's supply source vsupply, its load rload and its output vout.
option temp = 27
alter vsupply dc = 1.8
let trim_volts = 1.8
let chop_volts = 1.8
alter rload = 1.2k
set chop_node = vout
let trim_low = 0
let trim_high = 31
let trim_low_known = 0
let trim_high_known = 0
let trim_steps = 0
while trim_high - trim_low > 1
  let trim_try = floor((trim_low + trim_high)/2)
  .include trim_apply.inc
  .include chop_op.inc
  if chop_v < 1.2
    let trim_low = trim_try
    let trim_low_known = 1
    let trim_low_v = chop_v
    let trim_low_v1 = chop_v1
    let trim_low_v2 = chop_v2
  else
    let trim_high = trim_try
    let trim_high_known = 1
    let trim_high_v = chop_v
    let trim_high_v1 = chop_v1
    let trim_high_v2 = chop_v2
  end
  let trim_steps = trim_steps + 1
  if trim_steps > 6
    break
  end
end

* NEARER OF THE BRACKETING CODES
* A code that the bisection measured is not simulated again, so only an end of the range can
* still need its operating point. A tie goes to the upper code.
if trim_low_known = 0
  let trim_try = trim_low
  .include trim_apply.inc
  .include chop_op.inc
  let trim_low_v = chop_v
  let trim_low_v1 = chop_v1
  let trim_low_v2 = chop_v2
end
if trim_high_known = 0
  let trim_try = trim_high
  .include trim_apply.inc
  .include chop_op.inc
  let trim_high_v = chop_v
  let trim_high_v1 = chop_v1
  let trim_high_v2 = chop_v2
end
let trim_error_low = abs(trim_low_v - 1.2)
let trim_error_high = abs(trim_high_v - 1.2)
let trim_code = trim_low
let trim_vout = trim_low_v
let trim_vout_phase1 = trim_low_v1
let trim_vout_phase2 = trim_low_v2
if trim_error_high <= trim_error_low
  let trim_code = trim_high
  let trim_vout = trim_high_v
  let trim_vout_phase1 = trim_high_v1
  let trim_vout_phase2 = trim_high_v2
end
let trim_try = trim_code
.include trim_apply.inc
