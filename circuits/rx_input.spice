* rx_input
.subckt rx_input cable sum aout

* coupling capacitor
xcc cable mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=55

* input and feedback resistors from one 30 kOhm unit
xrin1 mid rin12 sum sky130_fd_pr__res_high_po_0p35 l=25.9 mult=1
xrin2 rin12 sum sum sky130_fd_pr__res_high_po_0p35 l=25.9 mult=1
xrf1 sum rf12 sum sky130_fd_pr__res_high_po_0p35 l=25.9 mult=1
xrf2 rf12 rf23 sum sky130_fd_pr__res_high_po_0p35 l=25.9 mult=1
xrf3 rf23 aout sum sky130_fd_pr__res_high_po_0p35 l=25.9 mult=1
xcf sum aout sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1
.ends rx_input
