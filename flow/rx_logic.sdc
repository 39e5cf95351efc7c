# rx_logic constraints

# Clock from rx_timer, one edge per bit
create_clock -name rxc -period 500 [get_ports rxc]

# Hold rxd stable from 20 ns before to 20 ns after each sampling edge, the window of the sample_guard row
set_input_delay -clock rxc -max 480 [get_ports rxd]
set_input_delay -clock rxc -min 20 [get_ports rxd]

# rst_n, en and tm change only while the receiver idles ahead of a frame or a test run, so their setup and
# recovery are timed against the clock and their hold and removal are false paths
set_input_delay -clock rxc 0 [get_ports {rst_n en tm}]
set_false_path -hold -from [get_ports {rst_n en tm}]

# line_idle rises only on a quiet line and falls with an rxd edge, at least 165 ns, the shortest sampling
# delay, ahead of the next rxc edge
set_input_delay -clock rxc -max 335 [get_ports line_idle]
set_false_path -hold -from [get_ports line_idle]

# Leave half of each bit to the logic that reads the outputs
set_output_delay -clock rxc -max 250 [get_ports {cfg[*] valid pass err[*]}]
set_output_delay -clock rxc -min 0 [get_ports {cfg[*] valid pass err[*]}]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
