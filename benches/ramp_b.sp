ramp_b: both stages of rx_timer with track high, and ramp B at rest with track low

* supplies: the receiver's cells alone on vdd, the drivers and loads on vbench
vdd vdd 0 {vdd}
vbench vb 0 {vdd}
xenbuf vb 0 0 vb vb en sky130_fd_sc_hd__buf_2

* track from a kit buffer; the second run sets it low
vtrack track_in 0 {vdd}
xtrackbuf track_in 0 0 vb vb track sky130_fd_sc_hd__buf_2

* reference and bias, every mirror loaded as in rx_afe
xref vdd 0 en vref rx_ref
xota vdd 0 en fb vref gate ib_ota rx_bias_ota
xbias vdd 0 en gate fb ib_ota ib_amp ib_slc ib_tmr ib_lck kick rx_bias
xdamp ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdslc ib_slc ib_slc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rxd: bits 0 1 1 0 1 0 0 1 from 1 us at 500 ns, through the slicer's output drive
vdata data 0 pwl(0 0
+ 1u 0 1.001u {vdd} 1.125u {vdd} 1.126u 0
+ 1.5u 0 1.501u {vdd} 1.875u {vdd} 1.876u 0
+ 2u 0 2.001u {vdd} 2.375u {vdd} 2.376u 0
+ 2.5u 0 2.501u {vdd} 2.625u {vdd} 2.626u 0
+ 3u 0 3.001u {vdd} 3.375u {vdd} 3.376u 0
+ 3.5u 0 3.501u {vdd} 3.625u {vdd} 3.626u 0
+ 4u 0 4.001u {vdd} 4.125u {vdd} 4.126u 0
+ 4.5u 0 4.501u {vdd} 4.875u {vdd} 4.876u 0)
xdrive data 0 0 vb vb rxd sky130_fd_sc_hd__buf_2

* clock recovery, loaded as in rx_top; trip_b drives a kit inverter in place of the phase detector
xedge vdd 0 rxd rst rxd_late rx_edge
xtmr vdd 0 en track rst vref ib_tmr rxc trip_b line_idle rx_timer
xlrxc rxc 0 0 vb vb rxc_b sky130_fd_sc_hd__clkbuf_4
xllate rxd_late 0 0 vb vb late_b sky130_fd_sc_hd__buf_1
xltrip trip_b 0 0 vb vb trip_b_n sky130_fd_sc_hd__inv_1
clrxc rxc 0 80f
cllate rxd_late 0 20f
clidle line_idle 0 5f

* logic threshold for the edge times
bhalf half 0 v={vdd/2}

* wire estimates of the parent
cw_vref vref 0 20f
cw_rxd rxd 0 10f
cw_rst rst 0 5f
cw_late rxd_late 0 5f
cw_gate gate 0 3f
cw_fb fb 0 3f
cw_kick kick 0 5f

* A latch that a short pulse clears can flip inside one long step at the default trtol of 7
.options trtol=1

.control
set num_threads=1
save rxd rxc trip_b half vdd#branch
tran 1n 5.4u

* delay of each stage on every bit; a preset shows a failed measure, and each ramp B must trip
* before the next rxc edge
echo "track high"
let threshold = v(half)[0]
let found = 1
let index = 1
while index le 8
  let t_rxd = -1
  let t_rxc = -1
  let t_trip = -1
  meas tran t_rxd when v(rxd)=$&threshold rise=$&index
  meas tran t_rxc when v(rxc)=$&threshold rise=1 td=$&t_rxd
  meas tran t_trip when v(trip_b)=$&threshold rise=1 td=$&t_rxc
  let found = found and t_rxd gt 0 and t_rxc gt t_rxd and t_trip gt t_rxc and t_trip lt t_rxc + 500n
  let delay_a_ns = (t_rxc - t_rxd) * 1e9
  let delay_b_ns = (t_trip - t_rxc) * 1e9
  let stage_mismatch_ns = delay_b_ns - delay_a_ns
  print delay_a_ns delay_b_ns stage_mismatch_ns
  let index = index + 1
end

* supply current over the eight bits
meas tran idd_mean avg vdd#branch from=1u to=5u
let idd_ua = -idd_mean * 1e6
print idd_ua
if not found
  echo "an rxc or trip_b edge was not found with track high"
  quit 1
end

* same bits with track low
echo "track low"
alter vtrack dc=0
tran 1n 5.4u
let threshold = v(half)[0]
let found = 1
let index = 1
while index le 8
  let t_rxd = -1
  let t_rxc = -1
  meas tran t_rxd when v(rxd)=$&threshold rise=$&index
  meas tran t_rxc when v(rxc)=$&threshold rise=1 td=$&t_rxd
  let found = found and t_rxd gt 0 and t_rxc gt t_rxd
  let delay_a_low_ns = (t_rxc - t_rxd) * 1e9
  print delay_a_low_ns
  let index = index + 1
end

* trip_b must stay low; count its rises only if it reached the threshold
let trip_b_edges_low = 0
meas tran trip_b_max_low_v max v(trip_b)
if trip_b_max_low_v ge threshold
  let index = 1
  while index le 8
    let t_trip = -1
    meas tran t_trip when v(trip_b)=$&threshold rise=$&index
    let trip_b_edges_low = trip_b_edges_low + (t_trip gt 0)
    let index = index + 1
  end
end
meas tran idd_mean avg vdd#branch from=1u to=5u
let idd_low_ua = -idd_mean * 1e6
print trip_b_edges_low trip_b_max_low_v idd_low_ua
if not found
  echo "an rxc edge was not found with track low"
  quit 1
end
.endc
.end
