model_slicer: trip points and delays of rx_slicer alone, aout driven around vref

* aout's peak slopes at 200 mVpp, written by the block runs from model_cable
.include model_slopes.spice

* supplies: the receiver's cells alone on vdd, the drivers and loads on vbench
vdd vdd 0 {vdd}
vbench vb 0 {vdd}
xenbuf vb 0 0 vb vb en sky130_fd_sc_hd__buf_2

* reference and bias, every mirror loaded as in rx_afe
xref vdd 0 en vref rx_ref
xota vdd 0 en fb vref gate ib_ota rx_bias_ota
xbias vdd 0 en gate fb ib_ota ib_amp ib_slc ib_tmr ib_lck kick rx_bias
* the amplifier's bias diode, sized as xm0 of rx_amp
xdamp ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the timer's bias diode, sized as xmn_d of rx_timer
xdtmr ib_tmr ib_tmr 0 0 sky130_fd_pr__nfet_01v8 w=12.5 l=8 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58

* aout relative to vref: a 20 mV/us triangle of +-15 mV for the trip points, then ramps of 300 mV at
* aout's own slopes for the delays
.param fall_start=3.4u rise_start=3.6u
vwave wave 0 pwl(0 0.015 0.2u 0.015 1.7u -0.015 3.2u 0.015 3.25u 0.15
+ {fall_start} 0.15 {fall_start + 0.3/aout_fall_vps} -0.15
+ {rise_start} -0.15 {rise_start + 0.3/aout_rise_vps} 0.15)
eaout aout_source wave vref 0 1
* 3 kOhm is the amplifier's closed-loop output impedance at about 15 MHz at tt, where aout's edges
* carry most of their energy
raout aout_source aout 3k

* slicer, loaded as in rx_afe by rx_edge and as in rx_top by the logic's inverter
xslc vdd 0 en vref aout rxd ib_slc rx_slicer
xedge vdd 0 rxd rst rxd_late rx_edge
xlrxd rxd 0 0 vb vb rxd_b sky130_fd_sc_hd__inv_1

* wire estimates of the parent
cw_vref vref 0 20f
cw_aout aout 0 10f
cw_rxd rxd 0 10f
cw_rst rst 0 5f
cw_late rxd_late 0 5f
cw_gate gate 0 3f
cw_fb fb 0 3f
cw_kick kick 0 5f

* aout minus vref and the logic threshold, for the measures
edelta delta 0 aout vref 1
bhalf half 0 v={vdd/2}

* The slicer's hysteresis loop flips like a latch, so it takes the timer benches' step control
.options trtol=1

.control
set num_threads=1
save delta rxd half
tran 0.1n 3.8u 0 1n

* preset every figure so that a failed measure shows
let big = 1e9
let slicer_rise_v = big
let slicer_fall_v = big
let slicer_delay_rise_s = big
let slicer_delay_fall_s = big

* trip points on the triangle
let threshold = v(half)[0]
meas tran slicer_rise_v find v(delta) when v(rxd)=$&threshold rise=1
meas tran slicer_fall_v find v(delta) when v(rxd)=$&threshold fall=1

* delays on the ramps, from the trip point to rxd at the logic threshold
meas tran slicer_delay_rise_s trig v(delta) val=$&slicer_rise_v fall=1 td=3.3u targ v(rxd) val=$&threshold rise=1 td=3.3u
meas tran slicer_delay_fall_s trig v(delta) val=$&slicer_fall_v rise=1 td=3.5u targ v(rxd) val=$&threshold fall=1 td=3.5u

let found = slicer_rise_v lt big and slicer_fall_v lt big and slicer_delay_rise_s lt big and slicer_delay_fall_s lt big
if found
  print slicer_rise_v slicer_fall_v slicer_delay_rise_s slicer_delay_fall_s
else
  echo "a trip point or a delay of the slicer was not found"
  quit 1
end
.endc
.end
