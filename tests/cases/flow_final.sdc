###############################################################################
# Created by write_sdc
###############################################################################
current_design rx_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name rxc -period 500.0000 [get_ports {rxc}]
set_propagated_clock [get_clocks {rxc}]
set_input_delay 0.0000 -clock [get_clocks {rxc}] -add_delay [get_ports {en}]
set_input_delay 0.0000 -clock [get_clocks {rxc}] -add_delay [get_ports {rst_n}]
set_input_delay 20.0000 -clock [get_clocks {rxc}] -min -add_delay [get_ports {rxd}]
set_false_path -hold\
    -from [list [get_ports {en}]\
           [get_ports {rst_n}]\
           [get_ports {tm}]]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
