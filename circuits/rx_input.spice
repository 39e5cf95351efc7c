* rx_input
.subckt rx_input cable sum aout

* coupling capacitor, about 150 pF for Rin*Cc of 6 us
xcc cable mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=86

* input and feedback resistors, five equal 20 kOhm units so that Rf/Rin is exactly 1.5
* The poly bodies sit on sum, the virtual ground, because the cell has no vss port.
xrin1 mid rin12 sum sky130_fd_pr__res_high_po_0p35 l=16.92 mult=1
xrin2 rin12 sum sum sky130_fd_pr__res_high_po_0p35 l=16.92 mult=1
xrf1 sum rf12 sum sky130_fd_pr__res_high_po_0p35 l=16.92 mult=1
xrf2 rf12 rf23 sum sky130_fd_pr__res_high_po_0p35 l=16.92 mult=1
xrf3 rf23 aout sum sky130_fd_pr__res_high_po_0p35 l=16.92 mult=1
* Cf of 77 fF puts a zero against the pole of Rin||Rf with the capacitance at sum
xcf sum aout sky130_fd_pr__cap_mim_m3_1 w=6 l=6 mf=1
.ends rx_input
