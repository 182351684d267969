* CHOPPER PHASES FROM A BENCH CLOCK
* The clock reaches two kit inverters through 1 kOhm with 5 ns edges, as the sequencer's buffers
* would hand out CH1 and CH2. fchop is CLK/8 and chop_start delays the first edge. Vchop_hold
* raised to the supply holds phase 2 for an operating point.
Vchop_clock chop_clock_drive chop_clock_hold pulse(0 {vdd} {chop_start} 5n 5n {0.5/fchop - 5n} {1/fchop})
Vchop_hold chop_clock_hold 0 0
Rchop_clock chop_clock_drive chop_clock 1k
Xchop_inv1 chop_clock 0 0 vdd vdd ch1 sky130_fd_sc_hd__inv_2
Xchop_inv2 ch1 0 0 vdd vdd ch2 sky130_fd_sc_hd__inv_2
Cw_ch1 ch1 0 30f
Cw_ch2 ch2 0 30f
