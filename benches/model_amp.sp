model_amp: gain, bandwidth, slew, rest level and noise of the front end from the probe to aout

* supplies: the receiver's cells alone on vdd, the drivers and loads on vbench
vdd vdd 0 {vdd}
vbench vb 0 {vdd}
xenbuf vb 0 0 vb vb en sky130_fd_sc_hd__buf_2

* probe voltage: ac 1 for the gain and the noise, then a 0.4 V pulse with 1 ns edges for the slew
vprobe probe 0 dc {vcable} ac 1 pwl(0 {vcable} 1u {vcable} 1.001u {vcable+0.4} 1.5u {vcable+0.4} 1.501u {vcable})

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

* one poly unit of rx_input's resistors alone, fed by a current, to show that the poly model makes noise
itest 0 ntest dc 0 ac 1
xrtest ntest 0 0 sky130_fd_pr__res_high_po_0p35 l=16.92 mult=1
btemp temp_c 0 v=temper

* Select Sparse by name, because .noise stops with an error under KLU.
.options sparse

.control
set num_threads=1

* rest level
op
let amp_rest_v = v(aout) - v(vref)
let kelvin = v(temp_c) + 273.15

* mid-band gain at 1 MHz, at least 20 times away from the coupling corner and from the bandwidth at
* every corner; bandwidth where the gain falls 3 dB below it
ac dec 20 1k 1g
let gain = mag(v(aout) / v(probe))
let poly = mag(v(ntest))
let amp_gain = -1
let amp_bw_hz = -1
let poly_ohm = -1
meas ac amp_gain find gain at=1e6
meas ac poly_ohm find poly at=1e5
let corner = amp_gain / sqrt(2)
meas ac amp_bw_hz when gain=$&corner fall=1 from=1e6

* Integrate the output noise from 20 kHz, at or under the coupling corner at every corner, to 500 MHz.
* The output density stays flat to about 100 MHz, well past the amplifier's bandwidth, and has fallen
* several times by 500 MHz, the highest frequency that the model's 1 ns step holds. It is an
* estimate: the slicer's own noise and bandwidth are left out.
noise v(aout) vprobe dec 20 20k 500meg
noise v(ntest) itest lin 1 100k 100k

* slew: 20% to 80% of each edge of a 0.6 V step at aout, the lower of the two. Both edges slew over
* that part, so their mean rate there is the slew rate, and it is steadier than the peak dV/dt.
save aout
tran 0.1n 1.7u 0 1n
let before_fall = -1
let after_fall = -1
let before_rise = -1
let after_rise = -1
meas tran before_fall find v(aout) at=0.999u
meas tran after_fall find v(aout) at=1.1u
meas tran before_rise find v(aout) at=1.499u
meas tran after_rise find v(aout) at=1.6u
let fall20 = before_fall + 0.2 * (after_fall - before_fall)
let fall80 = before_fall + 0.8 * (after_fall - before_fall)
let rise20 = before_rise + 0.2 * (after_rise - before_rise)
let rise80 = before_rise + 0.8 * (after_rise - before_rise)
let t_fall20 = -1
let t_fall80 = -1
let t_rise20 = -1
let t_rise80 = -1
meas tran t_fall20 when v(aout)=$&fall20 fall=1 td=1u
meas tran t_fall80 when v(aout)=$&fall80 fall=1 td=1u
meas tran t_rise20 when v(aout)=$&rise20 rise=1 td=1.5u
meas tran t_rise80 when v(aout)=$&rise80 rise=1 td=1.5u

* gather the figures of every analysis
let amp_rest_v = op1.amp_rest_v
let amp_gain = ac1.amp_gain
let amp_bw_hz = ac1.amp_bw_hz
let poly_ohm = ac1.poly_ohm
let output_rms = noise2.onoise_total
let poly_density = noise3.onoise_spectrum
let found = amp_gain gt 0 and amp_bw_hz gt 0 and poly_ohm gt 0
let found = found and t_fall20 gt 0 and t_fall80 gt t_fall20 and t_rise20 gt 0 and t_rise80 gt t_rise20
if found
  let fall_vps = 0.6 * (before_fall - after_fall) / (t_fall80 - t_fall20)
  let rise_vps = 0.6 * (after_rise - before_rise) / (t_rise80 - t_rise20)
  let amp_slew_vps = fall_vps
  if rise_vps lt fall_vps
    let amp_slew_vps = rise_vps
  end
  let noise_rms_v = output_rms / amp_gain
  let poly_noise_ratio = poly_density^2 / (4 * 1.380649e-23 * op1.kelvin * poly_ohm)
  print amp_rest_v amp_gain amp_bw_hz
  print fall_vps rise_vps amp_slew_vps
  print output_rms noise_rms_v poly_noise_ratio poly_ohm
else
  echo "a level, an edge or the bandwidth of the amplifier run was not found"
  quit 1
end
.endc
.end
