# tusmix_cal constraints, times in ns, loads in pF

current_design tusmix_cal

# 50 MHz comparator clock from the 50 ohm CLK pad source
create_clock -name clk -period 20.0 [get_ports clk]
set_drive 0.05 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmp en start rst_n}]
set_load 0.020 [get_ports {code[*] cal}]

# The comparator's SR latch is clocked by the same CLK pad, so CMP is timed
# from the edge at the port, not from our own tree.
set_input_delay -clock clk -min 0.2 [get_ports cmp]
set_input_delay -clock clk -max 3.0 [get_ports cmp]

# CODE and CAL are static levels into the bias DAC and the detector switch,
# which settle over 64 clocks; half a period keeps them well bounded.
set_output_delay -clock clk -max 10.0 [get_ports {code[*] cal}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] cal}]

# EN, START and RST_N are asynchronous to CLK. START enters a two-flop
# synchroniser, and EN and RST_N clear registers whose D equals Q at release
# (EN also through its own two-flop synchroniser), so no edge relation is
# needed. We still bound each path at half a period, so that a release reaches
# every register well inside the two clocks that EN takes through its
# synchroniser. The zero input delay only gives check_setup a launching clock;
# the max delay replaces the period, and hold, removal and recovery against
# CLK mean nothing here.
set_input_delay -clock clk 0.0 [get_ports {en start rst_n}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {en start rst_n}]
set_false_path -hold -from [get_ports {en start rst_n}]
