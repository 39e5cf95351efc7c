bias start-up after a supply ramp and after an enable cycle

* supply ramp
vsupply vdd 0 pwl(0 0 10u {vdd})
vpref vdd vdd_ref 0
vpota vdd vdd_ota 0
vpbias vdd vdd_bias 0

* enable: follows the ramp, low from 30 to 50 us
vensrc en_src 0 pwl(0 0 10u {vdd} 30u {vdd} 30.005u 0 50u 0 50.005u {vdd})
rensrc en_src en_in 1k
xenbuf en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xenload en 0 0 vdd vdd en_b sky130_fd_sc_hd__inv_1

* reference, OTA and bias
xref vdd_ref 0 en vref rx_ref
xota vdd_ota 0 en fb vref gate ib_ota rx_bias_ota
xbias vdd_bias 0 en gate fb ib_ota ib_amp ib_slc ib_tmr ib_lck kick rx_bias
* hold switch of rx_input on kick
xkickload 0 kick 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* consumer diodes, each with an ammeter
vmamp ib_amp ib_amp_d 0
vmslc ib_slc ib_slc_d 0
vmtmr ib_tmr ib_tmr_d 0
xdamp ib_amp_d ib_amp_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdslc ib_slc_d ib_slc_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdtmr ib_tmr_d ib_tmr_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates of the parent
cw_vref vref 0 20f
cw_gate gate 0 3f
cw_fb fb 0 3f

* expected current: a replica of Rb with exactly VDD/2 across it
vreplica replica 0 {vdd/2}
xrreplica1 replica replica12 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrreplica2 replica12 replica23 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrreplica3 replica23 replica34 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrreplica4 replica34 0 0 sky130_fd_pr__res_high_po_1p41 l=96.5

.control
set num_threads=1
save v(en) v(replica) v(fb) i(vreplica) i(vpref) i(vpota) i(vpbias) i(vmamp) i(vmslc) i(vmtmr)
save @m.xbias.xmsrc.msky130_fd_pr__pfet_01v8_lvt[id]
tran 10n 70u

* relative error of the master current against the replica
let imaster = abs(@m.xbias.xmsrc.msky130_fd_pr__pfet_01v8_lvt[id])
let expected = abs(i(vreplica))
let error = abs(imaster/expected - 1)
let expected_ua = expected[0]*1e6
print expected_ua

* supply current of each cell, enabled and powered down
meas tran ref_on avg i(vpref) from=25u to=30u
meas tran ota_on avg i(vpota) from=25u to=30u
meas tran bias_on avg i(vpbias) from=25u to=30u
let outputs = i(vmamp)+i(vmslc)+i(vmtmr)
meas tran outputs avg outputs from=25u to=30u
meas tran master avg imaster from=25u to=30u
meas tran ref_off avg i(vpref) from=45u to=50u
meas tran ota_off avg i(vpota) from=45u to=50u
meas tran bias_off avg i(vpbias) from=45u to=50u
let ref_on_ua = ref_on*1e6
let ota_on_ua = ota_on*1e6
let bias_on_ua = bias_on*1e6
let bias_core_ua = bias_on_ua - outputs*1e6
let master_ua = master*1e6
let ref_off_na = ref_off*1e9
let ota_off_na = ota_off*1e9
let bias_off_na = bias_off*1e9
print ref_on_ua ota_on_ua bias_on_ua bias_core_ua master_ua ref_off_na ota_off_na bias_off_na

* settling after the supply ramp: last exit from the 5% band before en falls
let settle_ramp = -1
let end_ramp = 1
meas tran settle_ramp when error=0.05 cross=last from=0 to=29.9u
meas tran end_ramp find error at=29.9u
if end_ramp < 0.05 & settle_ramp > 0
  let settle_us = settle_ramp*1e6
  print settle_us
else
  echo "bias never settled within 5% after the supply ramp"
end

* settling after en rises again
let en_rise = -1
let settle_enable = -1
let end_enable = 1
meas tran en_rise when v(en)=v(replica) rise=1 from=45u
meas tran settle_enable when error=0.05 cross=last from=45u to=70u
meas tran end_enable find error at=69.9u
if end_enable < 0.05 & settle_enable > en_rise & en_rise > 0
  let settle_us = (settle_enable - en_rise)*1e6
  print settle_us
else
  echo "bias never settled within 5% after en rose"
end
.endc
.end
