model_timer: delays of rx_edge and rx_timer and the ramp's discharge, from a buffered rxd

* supplies: the receiver's cells alone on vdd, the drivers and loads on vbench
vdd vdd 0 {vdd}
vbench vb 0 {vdd}
xenbuf vb 0 0 vb vb en sky130_fd_sc_hd__buf_2

* reference and bias, every mirror loaded as in rx_afe
xref vdd 0 en vref rx_ref
xota vdd 0 en fb vref gate ib_ota rx_bias_ota
xbias vdd 0 en gate fb ib_ota ib_amp ib_slc ib_tmr ib_lck kick rx_bias
* the amplifier's and the slicer's bias diodes, sized as xm0 of each
xdamp ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdslc ib_slc ib_slc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rxd: a '1', a '0', a '1' and a '0' from 1 us, through the slicer's output drive
vdata data 0 pwl(0 0
+ 1u 0 1.001u {vdd} 1.375u {vdd} 1.376u 0
+ 1.5u 0 1.501u {vdd} 1.625u {vdd} 1.626u 0
+ 2u 0 2.001u {vdd} 2.375u {vdd} 2.376u 0
+ 2.5u 0 2.501u {vdd} 2.625u {vdd} 2.626u 0)
xdrive data 0 0 vb vb rxd sky130_fd_sc_hd__buf_2

* clock recovery, loaded as in rx_top
xedge vdd 0 rxd rst rxd_late rx_edge
xtmr vdd 0 en 0 rst vref ib_tmr rxc trip_b line_idle rx_timer
xlrxc rxc 0 0 vb vb rxc_b sky130_fd_sc_hd__clkbuf_4
xllate rxd_late 0 0 vb vb late_b sky130_fd_sc_hd__buf_1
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
save rxd rst rxc xtmr.ramp vref half line_idle
tran 0.1n 5.5u 0 1n

* average over the last three bits; rxc is high before each of them
let threshold = v(half)[0]
meas tran ramp_vref_v avg v(vref) from=1u to=2.9u
let found = 1
let sums = vector(10) * 0
let index = 2
while index le 4
  * a preset shows a failed measure
  let t_rxd = -1
  let t_up = -1
  let t_down = -1
  let t_clear = -1
  let top = -1
  let t_upper = -1
  let t_lower = -1
  let t_cross = -1
  let t_rxc = -1

  * rxd, the reset pulse and rxc's clear
  meas tran t_rxd when v(rxd)=$&threshold rise=$&index
  meas tran t_up when v(rst)=$&threshold rise=$&index
  meas tran t_down when v(rst)=$&threshold fall=$&index
  meas tran t_clear when v(rxc)=$&threshold fall=1 td=$&t_up

  * ramp top once the switch has opened, its 75% and 25% points on the way to vref, its crossing and rxc
  let t_settled = t_down + 30e-9
  meas tran top max v(xtmr.ramp) from=$&t_down to=$&t_settled
  let upper = ramp_vref_v + 0.75 * (top - ramp_vref_v)
  let lower = ramp_vref_v + 0.25 * (top - ramp_vref_v)
  meas tran t_upper when v(xtmr.ramp)=$&upper fall=1 td=$&t_down
  meas tran t_lower when v(xtmr.ramp)=$&lower fall=1 td=$&t_down
  meas tran t_cross when v(xtmr.ramp)=v(vref) fall=1 td=$&t_down
  meas tran t_rxc when v(rxc)=$&threshold rise=1 td=$&t_down
  let found = found and t_rxd gt 0 and t_up gt 0 and t_down gt 0 and t_clear gt 0 and top gt 0
  let found = found and t_upper gt 0 and t_lower gt t_upper and t_cross gt 0 and t_rxc gt 0

  * times from the pulse's fall, and the delays around it
  let sums[0] = sums[0] + t_up - t_rxd
  let sums[1] = sums[1] + t_down - t_up
  let sums[2] = sums[2] + t_clear - t_up
  let sums[3] = sums[3] + top
  let sums[4] = sums[4] + t_upper - t_down
  let sums[5] = sums[5] + t_lower - t_down
  let sums[6] = sums[6] + t_cross - t_down
  let sums[7] = sums[7] + t_rxc - t_cross
  let sums[8] = sums[8] + upper
  let sums[9] = sums[9] + lower
  let index = index + 1
end

if found
  let edge_delay_s = sums[0] / 3
  let edge_width_s = sums[1] / 3
  let timer_clear_s = sums[2] / 3
  let ramp_top_v = sums[3] / 3
  let ramp_upper_s = sums[4] / 3
  let ramp_lower_s = sums[5] / 3
  let ramp_cross_s = sums[6] / 3
  let timer_compare_s = sums[7] / 3
  let ramp_upper_v = sums[8] / 3
  let ramp_lower_v = sums[9] / 3
  print edge_delay_s edge_width_s timer_clear_s timer_compare_s
  print ramp_top_v ramp_vref_v ramp_upper_v ramp_lower_v
  print ramp_upper_s ramp_lower_s ramp_cross_s
else
  echo "an edge or a ramp level of the timer was not found"
  quit 1
end

* line_idle rises once the line has been quiet after the last bit
meas tran t_last when v(rxd)=$&threshold rise=4
meas tran t_idle when v(line_idle)=$&threshold rise=1 from=2.6u
let line_idle_s = t_idle - t_last
print line_idle_s
.endc
.end
