* rx_edge
.subckt rx_edge vdd vss in out late_out

* invert the input
* minimum inverter, its resistance is small beside the delay resistor
xmn_in in_n in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nfet width for equal edges
xmp_in in_n in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* delay the inverted input
* A poly and MIM delay draws no static current and moves with Rb*Ct, by about 5 to 10 ns over the corners.
xrd in_n slow vss sky130_fd_pr__res_high_po_0p35 l=39
xcd slow vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* square up the delayed edge
* minimum inverter; the slow input costs only a short crowbar current on each edge
xmn_sq1 late slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet of the first squaring inverter
xmp_sq1 late slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* armed is high until the delayed rising edge arrives
xmn_sq2 armed late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet of the second squaring inverter
xmp_sq2 armed late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gate the pulse
* pulse_n = nand(in, armed), stacked nfets doubled
xmn_nd1 pulse_n in stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* lower nfet of the nand
xmn_nd2 stack armed vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nand pull-up on in
xmp_nd1 pulse_n in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nand pull-up on armed
xmp_nd2 pulse_n armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output inverter, drives the timer's clear gate and the rst wire, about 10 fF
xmn_out out pulse_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet of the output inverter
xmp_out out pulse_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delayed data for the logic
* The register samples this copy, so its data moves several ns after rxc has fallen
* and never races the clock edge. W 1 drives about 30 fF of logic inputs in 1 ns.
xmn_late late_out armed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet of the delayed-data inverter
xmp_late late_out armed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cw_in_n in_n vss 2f
cw_slow slow vss 2f
cw_armed armed vss 2f
cw_pulse pulse_n vss 2f
.ends rx_edge
