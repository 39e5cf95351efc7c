* rx_amp
.subckt rx_amp vdd vss en inp inn out ib

* enable inverter
* logic-like, minimum size
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Three times the minimum width, as in rx_slicer, pulls enb down before the en edge's feedthrough
* lifts it over vdd.
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* bias diode and power-down
* gm/ID 9.5 at 10 uA; L 1 for mirror accuracy
xm0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch, holds the diode off while en is low
xmoff ib enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input stage
* 2.7x the diode for a 27 uA tail
xm5 tail ib vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=1 nf=1 ad=1.566 as=1.566 pd=11.38 ps=11.38
* gm/ID 15 at 13 uA; 30 um2 for 1.4 mV pair sigma
xm1 d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=15 l=2 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* matched to xm1
xm2 d2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=15 l=2 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* Dummy gates at both ends of the pair's two strips, as drawn: off, their diffusion on the tail,
* so they are in the schematic for LVS (layout/rx_amp.py)
xmdum1 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=2 nf=1 ad=0.5438 as=0.5438 pd=4.04 ps=4.04
xmdum2 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=2 nf=1 ad=0.5438 as=0.5438 pd=4.04 ps=4.04
xmdum3 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=2 nf=1 ad=0.5438 as=0.5438 pd=4.04 ps=4.04
xmdum4 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=2 nf=1 ad=0.5438 as=0.5438 pd=4.04 ps=4.04
* gm/ID 11 at 13 uA; W/L 16 leaves the pair 0.14 V of VDS at ss, 1.62 V, -40 C
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* matched to xm3
xm4 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* pull-up, holds the output stage off while en is low
xmpu d2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage
* gm/ID 11 at 40 uA; 3x xm4 at its density so the input stage sits balanced
xm6 out d2 vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=1.5 nf=1 ad=20.88 as=20.88 pd=144.6 ps=144.6
* 3.6x the diode for a 36 uA sink
xm7 out ib vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=1 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98

* miller compensation
* Rz of 10 kOhm, well above 1/gm of xm6, puts the zero in the left half plane near 50 MHz for phase lead.
xcm d2 zc sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5 mf=1
xrz zc out vss sky130_fd_pr__res_high_po_0p35 l=8 mult=1
.ends rx_amp
