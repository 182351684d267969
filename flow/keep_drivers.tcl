# The phase drivers are kept as synthesised, because global placement otherwise removes them
# and leaves CH1 and CH2 to the flow's port buffers, which the transistor benches never see.
set_dont_touch [get_cells {phase1_driver phase2_driver}]
