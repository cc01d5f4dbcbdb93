current_design readout

# the counter counts events, so its first stage is timed as if hits came every 10 ns; the clock
# starts at the kept delay cell, because the flow clones the strobe inverter after it
create_clock -name strobe -period 10 [get_pins commit_delay/X]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]
