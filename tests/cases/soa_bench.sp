soa test bench
vdd vdd 0 pwl(0 0 1u 1.8)
xdut vdd 0 na nb soa_top
xbuf na 0 0 vdd vdd nb_b sky130_fd_sc_hd__buf_1
.end
