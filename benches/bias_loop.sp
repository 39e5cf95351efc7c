bias loop gain, opened at the OTA output

* supply and enable
vdd vdd 0 {vdd}
xenbuf vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xenload en 0 0 vdd vdd en_b sky130_fd_sc_hd__inv_1

* reference, OTA and bias
xref vdd 0 en vref rx_ref
xota vdd 0 en fb vref ota_out ib_ota rx_bias_ota
xbias vdd 0 en gate fb ib_ota ib_amp ib_slc ib_tmr ib_lck kick rx_bias
* hold switch of rx_input on kick
xkickload 0 kick 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* consumer diodes
xdamp ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdslc ib_slc ib_slc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdtmr ib_tmr ib_tmr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates of the parent
cw_vref vref 0 20f
cw_gate gate 0 3f
cw_fb fb 0 3f

* loop break: series voltage and shunt current injection (Middlebrook, Tian)
vinj gate ota_out dc 0 ac 0
iinj 0 ota_out dc 0 ac 0

.control
set num_threads=1
save v(gate) v(ota_out) i(vinj) v(fb) v(vref)

* check the operating point
op
print v(fb) v(vref) v(gate)

* inject voltage, then current
alter @vinj[acmag]=1
alter @iinj[acmag]=0
ac dec 40 10 1g
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 10 1g

* combine the two runs into the return ratio
let tv = -ac1.v(ota_out)/ac1.v(gate)
let ti = -(ac2.i(vinj)+1)/ac2.i(vinj)
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
let dc_loop_gain_db = loop_db[0]
print dc_loop_gain_db

* find the crossover; a failed measure leaves the preset values
let crossover = -1
let margin = -1
meas ac crossover when loop_db=0 fall=1
meas ac phase_at find loop_deg at=crossover
if crossover > 0
  let phase_margin_deg = 180 + phase_at
  let unity_gain_mhz = crossover/1e6
  print phase_margin_deg unity_gain_mhz
else
  echo "no crossover found, no phase margin"
end
.endc
.end
