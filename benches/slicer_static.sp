slicer_static: trip points of rx_slicer on a slow ramp, with the reference and bias

* supplies: the receiver's cells on vdd, the enable driver on vbench
vdd vdd 0 {vdd}
vbench vb 0 {vdd}
xenbuf vb 0 0 vb vb en sky130_fd_sc_hd__buf_2

* reference and bias, every mirror loaded as in rx_afe
xref vdd 0 en vref rx_ref
xota vdd 0 en fb vref gate ib_ota rx_bias_ota
xbias vdd 0 en gate fb ib_ota ib_amp ib_slc ib_tmr ib_lck kick rx_bias
xdamp ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdtmr ib_tmr ib_tmr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* aout: 5 mV above vref, down to 5 mV below and back at 0.02 mV/us
* The slope keeps the slicer's own delay under 1 uV of trip shift, and the 20 ns step resolves 0.4 uV,
* so the width is the latch's alone.
* 3 kOhm stands for the amplifier's output resistance.
vramp ramp 0 pwl(0 0.005 20u 0.005 520u -0.005 1020u 0.005)
eaout aout_src 0 vol='v(vref) + v(ramp)'
raout aout_src aout 3k

* slicer, loaded by a kit inverter and 10 fF of wire, about the size of rx_edge's input; the static
* trip points do not depend on the load
xslc vdd 0 en vref aout rxd ib_slc rx_slicer
xlrxd rxd 0 0 vb vb rxd_b sky130_fd_sc_hd__inv_1
cw_rxd rxd 0 10f

bhalf half 0 v={vdd/2}

.control
set num_threads=1
save rxd ramp half
tran 20n 1020u 0 20n

* ramp level at each rxd edge; a preset shows a failed measure
let big = 1e9
let trip_rise = big
let trip_fall = big
meas tran trip_rise find v(ramp) when v(rxd)=v(half) rise=1 from=30u
meas tran trip_fall find v(ramp) when v(rxd)=v(half) fall=1 from=520u
if trip_rise ge big or trip_fall ge big
  echo "an rxd edge was not found on the ramp"
  quit 1
end

* refer to the cable by the amplifier's in-band gain of 1.5
let static_hysteresis_aout_mv = 1000 * (trip_fall - trip_rise)
let static_hysteresis_mv = static_hysteresis_aout_mv / 1.5
let static_trip_mid_mv = 1000 * (trip_fall + trip_rise) / 2
print static_hysteresis_aout_mv static_hysteresis_mv static_trip_mid_mv
.endc
.end
