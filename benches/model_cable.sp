model_cable: probe-end step of the cable and the coupling's decay at aout

.include $ROOT/benches/cable.spice

* supplies: the receiver's cells alone on vdd, the drivers and loads on vbench
vdd vdd 0 {vdd}
vbench vb 0 {vdd}
xenbuf vb 0 0 vb vb en sky130_fd_sc_hd__buf_2

* source EMF: a 200 mV step with a 0.5 ns edge at 1 us, then a bit's 5 ns edges, down at 4.2 us
* and up at 4.4 us
vline system_emf 0 pwl(0 {vcable} 1u {vcable} 1.0005u {vcable + 0.2} 4.2u {vcable + 0.2} 4.205u {vcable}
+ 4.4u {vcable} 4.405u {vcable + 0.2})
rsource system_emf system 50
xcable system probe 0 cable

* reference and bias, every mirror loaded as in rx_afe
xref vdd 0 en vref rx_ref
xota vdd 0 en fb vref gate ib_ota rx_bias_ota
xbias vdd 0 en gate fb ib_ota ib_amp ib_slc ib_tmr ib_lck kick rx_bias
* the timer's bias diode, sized as xmn_d of rx_timer
xdtmr ib_tmr ib_tmr 0 0 sky130_fd_pr__nfet_01v8 w=12.5 l=8 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58

* data path, the amplifier loaded by the slicer and the slicer by rx_edge
xin probe sum aout vdd 0 en kick rx_input
xamp vdd 0 en vref sum aout ib_amp rx_amp
xslc vdd 0 en vref aout rxd ib_slc rx_slicer
xedge vdd 0 rxd rst rxd_late rx_edge

* wire estimates of the parent
cw_vref vref 0 20f
cw_aout aout 0 10f
cw_rxd rxd 0 10f
cw_rst rst 0 5f
cw_late rxd_late 0 5f
cw_gate gate 0 3f
cw_fb fb 0 3f
cw_kick kick 0 5f

.control
set num_threads=1
save system_emf probe aout
tran 0.1n 4.6u 0 0.5n

* preset every figure so that a failed measure shows
let big = 1e9
let emf_rest = big
let emf_final = big
let source_step_s = big
let probe_rest = big
let probe_final = big
let probe_t20_s = big
let probe_t50_s = big
let probe_t80_s = big
let rest = big
let early = big
let late = big
let aout_fall_vps = big
let aout_rise_vps = big

* step of the source EMF and the probe's 20%, 50% and 80% points, for the fit of a dead time and a
* first-order section
meas tran emf_rest find v(system_emf) at=0.99u
meas tran emf_final find v(system_emf) at=1.2u
let emf_middle = (emf_rest + emf_final) / 2
meas tran source_step_s when v(system_emf)=$&emf_middle rise=1 td=0.9u
meas tran probe_rest find v(probe) at=0.99u
meas tran probe_final find v(probe) at=1.2u
let probe_step = probe_final - probe_rest
let level20 = probe_rest + 0.2 * probe_step
let level50 = probe_rest + 0.5 * probe_step
let level80 = probe_rest + 0.8 * probe_step
meas tran probe_t20_s when v(probe)=$&level20 rise=1 td=1u
meas tran probe_t50_s when v(probe)=$&level50 rise=1 td=1u
meas tran probe_t80_s when v(probe)=$&level80 rise=1 td=1u

* coupling: decay of aout over 3 us from its level 100 ns after the step
meas tran rest find v(aout) at=0.99u
meas tran early find v(aout) at=1.1u
meas tran late find v(aout) at=4.1u

* aout's steepest edges at 200 mVpp, for the slicer's delays
let slope = deriv(v(aout))
meas tran aout_rise_vps max slope from=4.2u to=4.3u
meas tran aout_fall_vps min slope from=4.4u to=4.5u

let found = emf_rest lt big and emf_final lt big and source_step_s lt big and probe_rest lt big
let found = found and probe_final lt big and probe_t20_s lt big and probe_t50_s lt big and probe_t80_s lt big
let found = found and rest lt big and early lt big and late lt big and aout_rise_vps lt big and aout_fall_vps lt big
if found
  let cable_gain = probe_step / (emf_final - emf_rest)
  let coupling_tau_s = 3e-6 / ln((early - rest) / (late - rest))
  let aout_fall_vps = -aout_fall_vps
  print cable_gain source_step_s probe_t20_s probe_t50_s probe_t80_s
  print coupling_tau_s aout_rise_vps aout_fall_vps
else
  echo "a level or an edge of the cable run was not found"
  quit 1
end
.endc
.end
