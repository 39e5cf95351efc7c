* rx_bias_ota
.subckt rx_bias_ota vdd vss en inp inn out ib

* tail mirror
* gm/ID 16 at 2.5 uA; L 2 for a close 1:1 copy of ib_ota
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 16 at 2.5 uA; same geometry as the diode, saturated with 0.27 V across it at ss, -40 C
xmtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* switch, about 1 mV drop at 2.5 uA
xmen com en tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* gm/ID 25 at 1.25 uA; wide for a low VGS, which keeps the tail saturated at ss, -40 C, 1.62 V.
* The pair's gate on fb sets the loop's second pole with Rb. A W 32, L 2 pair put it near 4 MHz and
* cut the phase margin at ff, -40 C to 51 degrees.
xmin1 mid inp com vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmin2 out inn com vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* load mirror
* gm/ID 15 at 1.25 uA. W*L 20 keeps their share of the offset under the pair's.
xmld1 mid mid vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmld2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire estimates
cw_mid mid vss 2f
cw_com com vss 2f
cw_tail tail vss 1f
cw_ib ib vss 2f
.ends rx_bias_ota
