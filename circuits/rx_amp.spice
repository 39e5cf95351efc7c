* rx_amp
.subckt rx_amp vdd vss en inp inn out ib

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

* input stage
* 3x the diode for a 30 uA tail
xm5 tail ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* gm/ID 16 at 15 uA; area 30 um2 for 1.4 mV pair sigma
xm1 d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=15 l=2 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* matched to xm1
xm2 d2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=15 l=2 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* gm/ID 8 at 15 uA keeps the load's share of the offset low
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to xm3
xm4 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull-up, holds the output stage off while en is low
xmpu d2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage
* 40 uA at the density of xm4 so that the input stage sits balanced
xm6 out d2 vdd vdd sky130_fd_pr__pfet_01v8 w=10.7 l=1 nf=1 ad=3.103 as=3.103 pd=22.58 ps=22.58
* 4x the diode for a 40 uA sink
xm7 out ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* miller compensation
xcm d2 zc sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mf=1
xrz zc out vss sky130_fd_pr__res_high_po_0p35 l=4 mult=1

* wire estimates
cw_tail tail vss 3f
cw_d1 d1 vss 3f
cw_d2 d2 vss 3f
cw_zc zc vss 2f
.ends rx_amp
