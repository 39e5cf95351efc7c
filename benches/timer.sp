timer: rx_edge and rx_timer from a buffered rxd, with the reference and bias

* supplies: the receiver's cells alone on vdd, the drivers and loads on vbench
vdd vdd 0 {vdd}
vbench vb 0 {vdd}
xenbuf vb 0 0 vb vb en sky130_fd_sc_hd__buf_2

* reference and bias, every mirror loaded as in rx_afe
xref vdd 0 en vref rx_ref
xota vdd 0 en fb vref gate ib_ota rx_bias_ota
xbias vdd 0 en gate fb ib_ota ib_amp ib_slc ib_tmr ib_lck kick rx_bias
xdamp ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdslc ib_slc ib_slc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rxd: two '0' and two '1' bits from 1 us, through the slicer's output drive. The timer's latches take
* either state at the operating point, so the ramp may run down once before the first bit.
vdata data 0 pwl(0 0
+ 1u 0 1.001u {vdd} 1.125u {vdd} 1.126u 0
+ 1.5u 0 1.501u {vdd} 1.625u {vdd} 1.626u 0
+ 2u 0 2.001u {vdd} 2.375u {vdd} 2.376u 0
+ 2.5u 0 2.501u {vdd} 2.875u {vdd} 2.876u 0)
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

* A latch that a short pulse clears can flip inside one long step at the default trtol of 7
.options trtol=1

.control
set num_threads=1
save rxd rxc line_idle half
tran 1n 5.5u

* delay of every bit to the first rxc edge after its rxd edge; a preset shows a failed measure
let threshold = v(half)[0]
let total = 0
let found = 1
let index = 1
while index le 4
  let t_rxd = -1
  let t_rxc = -1
  meas tran t_rxd when v(rxd)=$&threshold rise=$&index
  meas tran t_rxc when v(rxc)=$&threshold rise=1 td=$&t_rxd
  let delay = t_rxc - t_rxd
  if t_rxd lt 0 or t_rxc lt 0
    let delay = -1
  end
  let sample_delay_ns = delay * 1e9
  print sample_delay_ns
  let total = total + delay
  let found = found and delay gt 0
  let index = index + 1
end

* mean of the bits, the figure of this sample's mismatch
if found
  let mean_delay_ns = total / 4 * 1e9
  print mean_delay_ns
else
  echo "an rxc edge of the timer was not found"
  quit 1
end

* line_idle stays low through the bits and rises once the line has been quiet long enough
meas tran idle_high_bits max v(line_idle) from=1.05u to=2.95u
let idle_during_bits = idle_high_bits gt threshold
print idle_during_bits
meas tran t_last when v(rxd)=$&threshold rise=4
meas tran t_idle when v(line_idle)=$&threshold rise=1 from=2.95u
let idle_delay_ns = (t_idle - t_last) * 1e9
print idle_delay_ns
.endc
.end
