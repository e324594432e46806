# COSQEF trim register constraints

current_design cosqef_ctrl

set clk_period 20.0

# serial clock at 50 MHz
create_clock -name sck -period $clk_period -waveform {0 10} [get_ports sck]

# sle may rise as soon as sck falls, which leaves half a period from the last shift
create_clock -name sle -period $clk_period -waveform {10 20} [get_ports sle]

# sdi changes after the falling edge of sck
set_input_delay -clock sck -clock_fall -max [expr 0.2 * $clk_period] [get_ports sdi]
set_input_delay -clock sck -clock_fall -min 0.0 [get_ports sdi]

# rst_n is released while sle is low and sck idle, so it is timed against neither clock
set_false_path -from [get_ports rst_n]

# codes drive static switches in the core
# The largest is the bank's f3 switch, 400 um by 0.13 um of gate, about 1 pF.
set_false_path -to [all_outputs]
set_load 1.0 [all_outputs]

# 5 % derate on cell and net delays, clock and data
set_timing_derate -early 0.95
set_timing_derate -late 1.05
