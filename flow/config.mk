# rx_logic on sky130hd
export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic
export PLATFORM = sky130hd

# Sources, read where they stand; the run's copy has $ROOT and $PDK_ROOT written in
export VERILOG_FILES = $ROOT/rtl/rx_shift.sv $ROOT/rtl/rx_prbs_check.sv $ROOT/rtl/rx_logic.sv
export SDC_FILE = $ROOT/flow/rx_logic.sdc

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair and time both ends of the kit's Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
