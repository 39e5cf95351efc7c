* rx_input
.subckt rx_input cable sum aout vdd vss en kick

* coupling capacitor
* About 175 pF, Rin*Cc of 7 us. With 150 pF the measured time constant fell to 3.9 us at ss with res
* and cap low, -40 C, under the specification's 4 us.
xcc cable mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=100

* input and feedback resistors, five equal 20 kOhm units so that Rf/Rin is exactly 1.5
xrin1 mid rin12 vss sky130_fd_pr__res_high_po_0p35 l=16.92 mult=1
xrin2 rin12 sum vss sky130_fd_pr__res_high_po_0p35 l=16.92 mult=1
xrf1 sum rf12 vss sky130_fd_pr__res_high_po_0p35 l=16.92 mult=1
xrf2 rf12 rf23 vss sky130_fd_pr__res_high_po_0p35 l=16.92 mult=1
xrf3 rf23 aout vss sky130_fd_pr__res_high_po_0p35 l=16.92 mult=1
* Cf of 77 fF puts a zero against the pole of Rin||Rf with the capacitance at sum
xcf sum aout sky130_fd_pr__cap_mim_m3_1 w=6 l=6 mf=1

* enable inverter
* logic-like, minimum size
xmenp en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* logic-like, minimum size
xmenn en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold while en is low or the bias starts
* The cable ramp drives up to 45 uA through Cc. Without a path it lifts sum and aout above vdd,
* and vref cannot take it because the divider is off. The switches sit on sum, not mid, because mid
* rides up by the drop across Rin whenever the ramp outruns the amplifier.
* W 4 L 0.5 holds sum within about 30 mV of vss at 45 uA
xmhold sum en_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The bias start-up signal keeps the hold on until the amplifier has its bias, so aout is never
* left floating while its Miller capacitor can lift the output stage's gate above vdd. Same size.
xmstart sum kick vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clamp with vdd down
* lvt diode from sum into vdd, conducts while vdd is low and no switch has gate drive, and stays
* off in use because sum sits at vref. Its body is tied to sum in an isolated p-well (deep n-well
* on vdd), which removes the body effect: with the body on vss it clamped 0.66 V above a rising vdd
* at ss, -40 C. W 20 carries 45 uA at 0.52 V there and adds about 40 fF to sum.
xmclamp sum sum vdd sum sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* wire estimates
cw_mid mid vss 10f
cw_sum sum vss 5f
cw_en_n en_n vss 2f
* isolated p-well of the clamp to its deep n-well
cw_pwell sum vdd 15f
.ends rx_input
