* rx_bias
.subckt rx_bias vdd vss en gate fb ib_ota ib_amp ib_slc ib_tmr ib_lck kick

* PMOS source and Rb
* The pfet_01v8 needs 1.2 V of VSG at ss, -40 C even near weak inversion, which leaves the OTA no room
* to drive it harder. The lvt device runs in strong inversion (gm/ID 6.5 at ss, -40 C, 4.5 at 125 C)
* with 0.6 V left at the gate. Mismatch of a strong-inversion pair falls with L alone, so L 18 gives
* 0.25% sigma between the source and the timer's copy at ss, -40 C.
* four fingers of 11.25, drains inside
xmsrc fb gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=18 nf=4 ad=6.525 as=9.788 pd=46.16 ps=69.24
* 90 kOhm at tt, 27 C in four units; 1.41 wide for about 0.09% sigma
xrb1 fb rb12 vss sky130_fd_pr__res_high_po_1p41 l=96.5
xrb2 rb12 rb23 vss sky130_fd_pr__res_high_po_1p41 l=96.5
xrb3 rb23 rb34 vss sky130_fd_pr__res_high_po_1p41 l=96.5
xrb4 rb34 vss vss sky130_fd_pr__res_high_po_1p41 l=96.5

* compensation
* The mirror gates hold about 11 pF, and three MIM units to vdd (5.5 pF) add to it, so gate is the
* dominant pole. A Miller cap to fb would let the start-up kick drag fb below ground.
xcc1 gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2 gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc3 gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* output mirrors
* The amplifier, slicer and OTA need no match to the source, so their copies take the source's W/L at
* L 8, within 0.5% of its current at every corner, with a fifth of the gate area. At L 18 their channel
* charge dragged ib_slc to -0.28 V each time en rose.
* a quarter of the source for the OTA tail
xmota ib_ota gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 10 uA copies, two fingers of 10, drain inside
xmamp ib_amp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmslc ib_slc gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* 10 uA for rx_lock's transconductor tails, no match to the source needed
xmlck ib_lck gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* the timer's copy, matched to xmsrc
xmtmr ib_tmr gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=18 nf=4 ad=6.525 as=9.788 pd=46.16 ps=69.24

* timer output hold during start-up
* While gate falls after en rises, the timer's diode is still off, and the charge that forms xmtmr's
* channel came partly from its drain: ib_tmr fell to -57 mV (tt, 125 C), which took xmn_dis's gate
* 0.15 V past the supply from the ramp. This switch holds ib_tmr at vss until kick ends, when xmtmr
* already conducts. The amplifier's and slicer's outputs are left free, because rx_amp must have its
* bias when kick releases sum. L 1 keeps the leakage under 0.05% of the timer's current at ff, 125 C.
xmhtmr ib_tmr kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output decoupling
* The mirrors' gate-drain overlap pulled ib_slc to -115 mV at ff, -40 C with the first mirrors;
* about 200 fF on each of these light nodes holds it.
xcslc ib_slc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcamp ib_amp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xclck ib_lck vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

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
* The kick current is set by a resistor above the switches, so it follows the gate voltage alone.
* An L 2 nfet alone gave 35 uA at ff, -40 C, and xmsrc's forming channel then drew fb to -137 mV,
* while in a joint power-up at ss, -40 C it ended the kick only after the cable ramp, when sum rose to
* 1.8 V on release. 80 kOhm leaves fb at -67 mV (ff, 125 C) and sum 53 mV over the supply.
xrkick gate kmid vss sky130_fd_pr__res_high_po_0p35 l=80
* kick switch
xmkick kmid kick kfoot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* blocks the kick while en is low
xmken kfoot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cw_kick kick vss 2f
cw_kmid kmid vss 1f
cw_kfoot kfoot vss 1f
cw_ib_ota ib_ota vss 3f
cw_ib_amp ib_amp vss 10f
cw_ib_slc ib_slc vss 10f
cw_ib_tmr ib_tmr vss 10f
cw_ib_lck ib_lck vss 10f
.ends rx_bias
