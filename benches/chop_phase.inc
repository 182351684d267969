* STATIC CHOPPER PHASE
* chop_phase is 1 or 2. The deck declares it, with chop_volts, in the constants plot.
if chop_phase = 1
  alter vch1 dc = chop_volts
  alter vch2 dc = 0
else
  alter vch1 dc = 0
  alter vch2 dc = chop_volts
end
