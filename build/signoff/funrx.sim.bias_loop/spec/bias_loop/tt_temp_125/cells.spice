* The cells of bench bias_loop
* rx_ref
.subckt rx_ref vdd vss en vref
xr1 vdd vref vss sky130_fd_pr__res_high_po_0p35 l=100
xr2 vref vss vss sky130_fd_pr__res_high_po_0p35 l=100
.ends rx_ref
