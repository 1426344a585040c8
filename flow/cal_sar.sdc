# cal_sar timing constraints

current_design cal_sar

# Clock of 32.768 kHz
set clk_period 30517.578
create_clock -name clk -period $clk_period [get_ports clk]

# Derate every cell and net by 5% on both sides
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports like the kit cells beside them
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Leave en untimed. It clears every flip-flop at once, and its release reaches the search only
# through the two-flip-flop synchroniser, while every other flip-flop loads its own cleared level.
set_false_path -from [get_ports en]

# Leave retune untimed. It is a static setting that reaches the logic only through its own
# two-flip-flop synchroniser.
set_false_path -from [get_ports {retune[*]}]

# Leave clk_lost untimed. It comes from the clock-loss detector while the clock is stopped and sets
# its flag asynchronously. The flag parks the outputs at once and is read by the sequence only at
# rising edges, and a rising edge clears it.
set_false_path -from [get_ports clk_lost]

# cmp comes from the comparator's latch, strobed on the falling edge before cmp is read.
# The comparator resolves 0.5 mV in about 0.3 us, and 5 us leaves room for smaller inputs.
set_input_delay -clock clk -clock_fall -max 5000 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# Outputs go to the analog blocks' kit cells
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
