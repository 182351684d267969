* CODE SWEEP, STEP AND MONOTONICITY
* The deck names the swept node in trim_probe and declares sweep (32 values), trim_monotonic = 1
* and index = 1 before its first operating point. A chopped part gives the mean of its phases.
set chop_node = $trim_probe
set chop_aux_node = $trim_probe
let trim_try = 0
while trim_try < 32
  .include trim_apply.inc
  .include chop_op.inc
  let sweep[trim_try] = chop_v
  let trim_try = trim_try + 1
end
while index < 32
  if sweep[index] <= sweep[index - 1]
    let trim_monotonic = 0
  end
  let index = index + 1
end
let trim_step_mv = (sweep[31] - sweep[0])*1000/31
