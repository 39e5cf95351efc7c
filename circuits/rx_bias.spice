* rx_bias
.subckt rx_bias vdd vss en gate fb ib_ota ib_amp ib_slc ib_tmr kick

* PMOS source and Rb
* gm/ID 15 at 10 uA; wide for a low VSG, the OTA output cannot go below about 0.45 V at ss, -40 C.
* L 2 and 160 um2 for the timer's copy: at L 1 this pair's mismatch alone gave about 3.9 ns sigma
* of sampling delay.
xmsrc fb gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=4 ad=23.2 as=23.2 pd=161.2 ps=161.2
* 90 kOhm at tt, 27 C; 0.69 um wide to reduce the width spread
xrb fb vss vss sky130_fd_pr__res_high_po_0p69 l=190

* compensation
* About 13 pF from gate to vdd makes gate the dominant pole. A Miller cap to fb needed only 1 pF,
* but the start-up kick then dragged fb to -0.87 V on every rising en.
xcc gate vdd sky130_fd_pr__cap_mim_m3_1 w=80 l=80

* output mirrors
* a quarter of the source, 2.5 uA for the OTA tail
xmota ib_ota gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 1:1 copies of the source, 10 uA each
xmamp ib_amp gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=4 ad=23.2 as=23.2 pd=161.2 ps=161.2
xmslc ib_slc gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=4 ad=23.2 as=23.2 pd=161.2 ps=161.2
xmtmr ib_tmr gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=4 ad=23.2 as=23.2 pd=161.2 ps=161.2

* output decoupling
* Each rising en lets the slicer and amplifier diodes float at zero current while gate falls
* by a threshold, and the mirrors' gate-drain overlap then pulled ib_slc to -115 mV (ff, -40 C).
* About 200 fF on each of these light nodes keeps them above -20 mV.
xcslc ib_slc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcamp ib_amp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* power-down
* pulls gate to vdd while en is low; minimum length, it only has to beat leakage
xmoff gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* kick is high while fb is near 0 and pulls gate down until fb passes about 0.5 V.
* It is static, so it fires again on every rising en whatever its nodes held.
* kick also goes to rx_input, where it holds sum at vss until the bias runs.
* weak pull-up: L 8 keeps it under 0.1 uA once fb sits at VDD/2
xmsup kick fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* lvt sense releases the kick at fb = 0.43 to 0.54 V, under VDD/2 at every corner
xmsdn kick fb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L 2 limits the kick to 10 to 35 uA over the corners
xmkick gate kick kfoot vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* blocks the kick while en is low
xmken kfoot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cw_kick kick vss 2f
cw_kfoot kfoot vss 1f
cw_ib_ota ib_ota vss 3f
cw_ib_amp ib_amp vss 10f
cw_ib_slc ib_slc vss 10f
cw_ib_tmr ib_tmr vss 10f
.ends rx_bias
