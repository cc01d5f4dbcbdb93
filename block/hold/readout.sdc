current_design readout

# the counter counts events, so its first stage is timed as if hits came every 10 ns; the clock
# starts at the kept delay cell, because the flow clones the strobe inverter after it
create_clock -name strobe -period 10 [get_pins commit_delay/X]

# each ripple stage is clocked by the previous stage's Q_N, so each gets a divided clock and its
# toggle loop from Q_N to D is checked. The clocks sit on the CLK pins, because a clock on Q_N
# would reach D as data in place of the toggle path, and they name their master, because OpenSTA
# searches for it without end here.
set master strobe
for {set bit 1} {$bit < 8} {incr bit} {
  set previous [expr {$bit - 1}]
  create_generated_clock -name ripple$bit -source [get_pins count_bit$previous/CLK] -master_clock $master \
    -divide_by 2 [get_pins count_bit$bit/CLK]
  set master ripple$bit
}

# 0.2 ns of hold uncertainty for on-chip variation, which the corners leave out. A toggle loop's
# whole hold path is one clock-to-output (about 0.11 ns at fast), so each stage needs a delay cell.
set_clock_uncertainty -hold 0.2 [all_clocks]

# port environment; rst_n has no timing relation to the strobe, whose edges follow random hits,
# so it takes no input delay and its removal checks at the counter stay untimed
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]
