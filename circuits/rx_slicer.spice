* rx_slicer
.subckt rx_slicer vdd vss en inp inn out ib

* enable inverter
* logic-like, minimum size
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The kit buffer's en edge reaches enb through about 2 fF of overlap and wiring in the drawn cell, and
* enb's only load is the xmoff gate. Six times the minimum width pulls enb down before that charge
* lifts it over vdd.
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* bias diode and power-down
* gm/ID 9.5 at 10 uA; L 1 for mirror accuracy
xm0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch, holds the diode off while en is low
xmoff ib enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input stage with hysteresis
* 2x the diode for a 20 uA tail
xm5 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 18 at 10 uA; 10 um2 for 2.4 mV pair sigma
xm1 da inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matched to xm1
xm2 db inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Dummy gates at both ends of the pair's two strips, as drawn: off, their diffusion on the tail,
* so they are in the schematic for LVS (layout/rx_slicer.py)
xmdum1 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79
xmdum2 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79
xmdum3 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79
xmdum4 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79
* gm/ID 14 at 4.9 uA at the trip; W/L 12 for headroom at 1.62 V and -40 C
xm3 da da vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* matched to xm3
xm4 db db vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 1.03x the diode sets about 4 mV of input hysteresis
xm6 da db vdd vdd sky130_fd_pr__pfet_01v8 w=12.36 l=1 nf=1 ad=3.584 as=3.584 pd=25.3 ps=25.3
* matched to xm6
xm7 db da vdd vdd sky130_fd_pr__pfet_01v8 w=12.36 l=1 nf=1 ad=3.584 as=3.584 pd=25.3 ps=25.3

* gain stage
* half the diode load, 2.7 uA at the trip
xm8 dc da vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matched to xm8
xm9 dout db vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* mirror, gm/ID 15 at 2.7 uA
xm10 dc dc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched to xm10
xm11 dout dc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-up, forces out low while en is low
xmpu dout en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter
* logic-like, drives rx_edge and the logic with edges under 1 ns
xminvp out dout vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* logic-like, drives rx_edge and the logic with edges under 1 ns
xminvn out dout vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rx_slicer
