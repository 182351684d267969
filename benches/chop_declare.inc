* CHOPPER VARIABLES
* Declared in the constants plot, as the trim variables are. chop_pins is 1 when the deck drives
* CH1 and CH2 from sources (chop_pins.inc) and 0 when its ties hold phase 1. chop_op.inc reads
* the nodes named in chop_node and chop_aux_node.
setplot const
let chop_pins = 0
let chop_chopped = 1
let chop_phase = 1
let chop_volts = 1.8
let chop_v = 0
let chop_v1 = 0
let chop_v2 = 0
let chop_aux = 0
let chop_aux1 = 0
let chop_aux2 = 0
set chop_node = vout
set chop_aux_node = vout
