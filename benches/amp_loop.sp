data amplifier loop gain, opened at aout

* supply and enable
vdd vdd 0 {vdd}
xenbuf vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* cable probe end
vcable cable_src 0 {vcable}
rsource cable_src cable 50

* reference and bias
xref vdd 0 en vref rx_ref
xota vdd 0 en fb vref gate ib_ota rx_bias_ota
xbias vdd 0 en gate fb ib_ota ib_amp ib_slc ib_tmr ib_lck kick rx_bias
* timer bias diode
xdtmr ib_tmr ib_tmr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* data path, amplifier output split from its loads
xin cable sum aout vdd 0 en kick rx_input
xamp vdd 0 en vref sum aout_amp ib_amp rx_amp
xslc vdd 0 en vref aout rxd ib_slc rx_slicer
xrxdload rxd 0 0 vdd vdd rxd_b sky130_fd_sc_hd__inv_1

* wire estimates of the parent
cw_vref vref 0 20f
cw_sum sum 0 5f
cw_aout aout 0 10f
cw_rxd rxd 0 10f
cw_gate gate 0 3f
cw_fb fb 0 3f

* loop break: series voltage and shunt current injection (Middlebrook, Tian)
vinj aout aout_amp dc 0 ac 0
iinj 0 aout dc 0 ac 0

.control
set num_threads=1
save v(aout) v(aout_amp) i(vinj) v(vref) v(sum)

* check the operating point
op
print v(vref) v(aout) v(sum)

* inject voltage, then current
alter @vinj[acmag]=1
alter @iinj[acmag]=0
ac dec 40 100 1g
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 100 1g

* combine the two runs (Tian)
let v1 = ac1.v(aout)
let i1 = ac1.i(vinj)
let v2 = ac2.v(aout)
let i2 = ac2.i(vinj)
let loop = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
let dc_loop_gain_db = loop_db[0]
print dc_loop_gain_db

* keep the loop gain and phase for the datasheet
wrdata amp_loop.dat loop_db loop_deg

* find the crossover; a failed measure leaves the preset value
let crossover = -1
meas ac crossover when loop_db=0 fall=1
meas ac phase_at find loop_deg at=crossover
if crossover gt 0
  let phase_margin_deg = 180 + phase_at
  let unity_gain_mhz = crossover/1e6
  print phase_margin_deg unity_gain_mhz
else
  echo "no crossover found, no phase margin"
end

.endc
.end
