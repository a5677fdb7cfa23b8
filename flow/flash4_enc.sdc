# flash4_enc on clkd, 250 MHz
current_design flash4_enc

create_clock -name clk -period 4.0 [get_ports clk]

# The encoder's clock is the converter's clkd. The SR latches' outputs settle 2.7 to
# 3.3 ns after a clkd rise (ff_hot to ss_cold: the model fit's sampling instant, compare
# time and decision time, less clkd's delay), budgeted here at 3.5 ns; they change no
# earlier than 2.7 ns after it, held here to 1.0 ns.
set_input_delay -clock clk -max 3.5 [get_ports {t[*]}]
set_input_delay -clock clk -min 1.0 [get_ports {t[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {t[*]}]

# rst_n is released in clock-high, 0.5 to 2.0 ns after a clk rise, so that
# recovery and removal are timed on both stages
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.5 [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports rst_n]

# d is registered by the next stage on the following clk rise: 1.0 ns for its
# wiring and setup, no hold past the edge
set_output_delay -clock clk -max 1.0 [get_ports {d[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {d[*]}]
set_load 0.01 [get_ports {d[*]}]

# 5% derate, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
