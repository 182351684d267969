* STATIC CHOPPER PHASE THROUGH 1 KOHM, PHASE 1 UNTIL CHOP_PHASE.INC SETS ANOTHER
Vch1 ch1_drive 0 {vdd}
Vch2 ch2_drive 0 0
Rch1 ch1_drive ch1 1k
Rch2 ch2_drive ch2 1k
