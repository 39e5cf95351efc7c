* rx_ref
.subckt rx_ref vdd vss en vref

* divider
* 200 kOhm each, 4.5 uA at 1.8 V, in two equal units a leg. The timer's delay moves by twice the
* ratio's error, so the legs are 1.41 wide for about 0.07% sigma each.
xrtop1 vdd top12 vss sky130_fd_pr__res_high_po_1p41 l=432.3
xrtop2 top12 vref vss sky130_fd_pr__res_high_po_1p41 l=432.3
xrbot1 vref bot12 vss sky130_fd_pr__res_high_po_1p41 l=432.3
xrbot2 bot12 foot vss sky130_fd_pr__res_high_po_1p41 l=432.3

* power-down
* W 4 L 0.15 at VGS 1.62 V: on-resistance about 0.3 kOhm, 0.15% of the lower leg
xmsw foot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* decoupling
* 10 pF each in six units, split between the rails so that vref follows VDD/2 above the divider's
* corner (about 80 kHz) and the slicer's kick back through vref stays small
xctop vdd vref sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5 m=6
xcbot vref vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5 m=6

* wire estimates
cw_foot foot vss 2f
.ends rx_ref
