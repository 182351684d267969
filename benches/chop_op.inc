* OPERATING POINT OF A CHOPPED PART
* A chopped part is simulated in each static chopper phase, and chop_v and chop_aux are the means
* of v($chop_node) and v($chop_aux_node). In continuous mode, and in a deck whose ties hold
* phase 1, there is one operating point and both phases read the same.
if chop_pins
  let chop_phase = 1
  .include chop_phase.inc
end
op
let chop_v1 = v($chop_node)
let chop_aux1 = v($chop_aux_node)
let chop_v2 = chop_v1
let chop_aux2 = chop_aux1
if chop_pins
  if chop_chopped
    let chop_phase = 2
    .include chop_phase.inc
    op
    let chop_v2 = v($chop_node)
    let chop_aux2 = v($chop_aux_node)
  end
end
let chop_v = (chop_v1 + chop_v2)/2
let chop_aux = (chop_aux1 + chop_aux2)/2
