* rx_input
.subckt rx_input cable sum aout vss

* coupling capacitor, about 150 pF for Rin*Cc of 6 us
xcc cable mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=86

* input and feedback resistors, five equal 20 kOhm units so that Rf/Rin is exactly 1.5
xrin1 mid rin12 vss sky130_fd_pr__res_high_po_0p35 l=16.92 mult=1
xrin2 rin12 sum vss sky130_fd_pr__res_high_po_0p35 l=16.92 mult=1
xrf1 sum rf12 vss sky130_fd_pr__res_high_po_0p35 l=16.92 mult=1
xrf2 rf12 rf23 vss sky130_fd_pr__res_high_po_0p35 l=16.92 mult=1
xrf3 rf23 aout vss sky130_fd_pr__res_high_po_0p35 l=16.92 mult=1
* Cf of 77 fF puts a zero against the pole of Rin||Rf with the capacitance at sum
xcf sum aout sky130_fd_pr__cap_mim_m3_1 w=6 l=6 mf=1

* wire estimates
cw_mid mid vss 10f
cw_sum sum vss 5f
.ends rx_input
