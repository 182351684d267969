current_design ldo_seq

# CLOCK
# CLK is 4 MHz +-10%, so the fast end of its range is timed.
set clock_period [expr {1000.0 / 4.4}]
create_clock -name clk -period $clock_period [get_ports CLK]

# DRIVE AND LOAD
# The outputs drive analog enable gates through routes of 15 to 25 fF, and 50 fF covers both.
# CH1 and CH2 each gate about 16 switch devices of a few fF beside 30 fF of route.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLK EN CHOP}]
set_load 0.05 [all_outputs]
set_load 0.1 [get_ports {CH1 CH2}]

# OUTPUTS
# The analog blocks do not sample the outputs, and a fifth of the period bounds their settling.
set_output_delay -max [expr {0.2 * $clock_period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# ASYNCHRONOUS ENABLE
# EN reaches the clock gate and every asynchronous clear with no timing to CLK. The two-flop
# synchroniser takes care of the release, so the only bound kept is that every flop sees EN
# within one period, and its hold check is dropped.
set_max_delay -ignore_clock_latency $clock_period -from [get_ports EN]
set_false_path -hold -from [get_ports EN]

# CHOP is static and reaches only the mode latch, which is open while EN is low and closed
# through the whole burst, so it is given no input delay and is not timed.

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
