* rx_slicer
.subckt rx_slicer vdd vss en inp inn out ib

* enable inverter
* logic-like, minimum size
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* logic-like, minimum size
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias diode and power-down
* gm/ID 9 at 10 uA; L 1 for mirror accuracy
xm0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch, holds the diode off while en is low
xmoff ib enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input stage with hysteresis
* 1:1 with the diode for a 10 uA tail
xm5 tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 14 at 5 uA; area 8 um2 for 2.7 mV pair sigma
xm1 da inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to xm1
xm2 db inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* diode load, gm/ID 8 at 2.3 uA
xm3 da da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched to xm3
xm4 db db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled, 1.15x the diode sets the hysteresis
xm6 da db vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=2 nf=1 ad=0.667 as=0.667 pd=4.88 ps=4.88
* matched to xm6
xm7 db da vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=2 nf=1 ad=0.667 as=0.667 pd=4.88 ps=4.88

* gain stage
* 3x the diode load
xm8 dc da vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 3x the diode load
xm9 dout db vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* mirror, gm/ID 10 at 7 uA
xm10 dc dc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched to xm10
xm11 dout dc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-up, forces out low while en is low
xmpu dout en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter
* logic-like, drives rx_edge and the logic
xminvp out dout vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* logic-like, drives rx_edge and the logic
xminvn out dout vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cw_tail tail vss 2f
cw_da da vss 3f
cw_db db vss 3f
cw_dc dc vss 2f
cw_dout dout vss 3f
.ends rx_slicer
