# rx_logic synthesis onto sky130_fd_sc_hd
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/logic

# Read the kit cells as black boxes, then the RTL
yosys read_liberty -lib $liberty
yosys read_verilog -sv rtl/rx_shift.sv rtl/rx_prbs_check.sv rtl/rx_logic.sv

# Map onto the library
yosys synth -top rx_logic -flatten
yosys dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
yosys abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

# Report and write
yosys tee -o build/logic/stat.txt stat -liberty $liberty
yosys check -assert
yosys write_verilog -noattr build/logic/rx_logic.v
yosys write_json build/logic/rx_logic.json
