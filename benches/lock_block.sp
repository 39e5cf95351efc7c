lock_block: period-locked timing cells from a buffered rxd, with the reference and bias

* bit period in ns, and the run
.param period=500
.param bit={period*1n}
.param t0=1u
.param stop={t0+62.8*bit+2u}

* supplies: the receiver's cells alone on vdd, the drivers and loads on vbench
vdd vdd 0 {vdd}
vbench vb 0 {vdd}
xenbuf vb 0 0 vb vb en sky130_fd_sc_hd__buf_2
xtrackbuf vb 0 0 vb vb track sky130_fd_sc_hd__buf_2

* reference and bias, every mirror loaded as in rx_afe
xref vdd 0 en vref rx_ref
xota vdd 0 en fb vref gate ib_ota rx_bias_ota
xbias vdd 0 en gate fb ib_ota ib_amp ib_slc ib_tmr ib_lck kick rx_bias
xdamp ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdslc ib_slc ib_slc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rxd: 40 bits at the period, 12 at 0.9 of it and 12 at it again (PRBS-5 from 11111), then idle.
* Every bit starts with a rising edge; a '1' is high for 3/4 of its bit and a '0' for 1/4.
vdata data 0 pwl(0 0
+ {t0+0*bit} 0 {t0+0*bit+1n} {vdd} {t0+0.75*bit} {vdd} {t0+0.75*bit+1n} 0
+ {t0+1*bit} 0 {t0+1*bit+1n} {vdd} {t0+1.75*bit} {vdd} {t0+1.75*bit+1n} 0
+ {t0+2*bit} 0 {t0+2*bit+1n} {vdd} {t0+2.75*bit} {vdd} {t0+2.75*bit+1n} 0
+ {t0+3*bit} 0 {t0+3*bit+1n} {vdd} {t0+3.75*bit} {vdd} {t0+3.75*bit+1n} 0
+ {t0+4*bit} 0 {t0+4*bit+1n} {vdd} {t0+4.75*bit} {vdd} {t0+4.75*bit+1n} 0
+ {t0+5*bit} 0 {t0+5*bit+1n} {vdd} {t0+5.25*bit} {vdd} {t0+5.25*bit+1n} 0
+ {t0+6*bit} 0 {t0+6*bit+1n} {vdd} {t0+6.25*bit} {vdd} {t0+6.25*bit+1n} 0
+ {t0+7*bit} 0 {t0+7*bit+1n} {vdd} {t0+7.25*bit} {vdd} {t0+7.25*bit+1n} 0
+ {t0+8*bit} 0 {t0+8*bit+1n} {vdd} {t0+8.75*bit} {vdd} {t0+8.75*bit+1n} 0
+ {t0+9*bit} 0 {t0+9*bit+1n} {vdd} {t0+9.75*bit} {vdd} {t0+9.75*bit+1n} 0
+ {t0+10*bit} 0 {t0+10*bit+1n} {vdd} {t0+10.25*bit} {vdd} {t0+10.25*bit+1n} 0
+ {t0+11*bit} 0 {t0+11*bit+1n} {vdd} {t0+11.75*bit} {vdd} {t0+11.75*bit+1n} 0
+ {t0+12*bit} 0 {t0+12*bit+1n} {vdd} {t0+12.75*bit} {vdd} {t0+12.75*bit+1n} 0
+ {t0+13*bit} 0 {t0+13*bit+1n} {vdd} {t0+13.75*bit} {vdd} {t0+13.75*bit+1n} 0
+ {t0+14*bit} 0 {t0+14*bit+1n} {vdd} {t0+14.25*bit} {vdd} {t0+14.25*bit+1n} 0
+ {t0+15*bit} 0 {t0+15*bit+1n} {vdd} {t0+15.75*bit} {vdd} {t0+15.75*bit+1n} 0
+ {t0+16*bit} 0 {t0+16*bit+1n} {vdd} {t0+16.25*bit} {vdd} {t0+16.25*bit+1n} 0
+ {t0+17*bit} 0 {t0+17*bit+1n} {vdd} {t0+17.75*bit} {vdd} {t0+17.75*bit+1n} 0
+ {t0+18*bit} 0 {t0+18*bit+1n} {vdd} {t0+18.25*bit} {vdd} {t0+18.25*bit+1n} 0
+ {t0+19*bit} 0 {t0+19*bit+1n} {vdd} {t0+19.25*bit} {vdd} {t0+19.25*bit+1n} 0
+ {t0+20*bit} 0 {t0+20*bit+1n} {vdd} {t0+20.25*bit} {vdd} {t0+20.25*bit+1n} 0
+ {t0+21*bit} 0 {t0+21*bit+1n} {vdd} {t0+21.25*bit} {vdd} {t0+21.25*bit+1n} 0
+ {t0+22*bit} 0 {t0+22*bit+1n} {vdd} {t0+22.75*bit} {vdd} {t0+22.75*bit+1n} 0
+ {t0+23*bit} 0 {t0+23*bit+1n} {vdd} {t0+23.25*bit} {vdd} {t0+23.25*bit+1n} 0
+ {t0+24*bit} 0 {t0+24*bit+1n} {vdd} {t0+24.25*bit} {vdd} {t0+24.25*bit+1n} 0
+ {t0+25*bit} 0 {t0+25*bit+1n} {vdd} {t0+25.75*bit} {vdd} {t0+25.75*bit+1n} 0
+ {t0+26*bit} 0 {t0+26*bit+1n} {vdd} {t0+26.25*bit} {vdd} {t0+26.25*bit+1n} 0
+ {t0+27*bit} 0 {t0+27*bit+1n} {vdd} {t0+27.75*bit} {vdd} {t0+27.75*bit+1n} 0
+ {t0+28*bit} 0 {t0+28*bit+1n} {vdd} {t0+28.75*bit} {vdd} {t0+28.75*bit+1n} 0
+ {t0+29*bit} 0 {t0+29*bit+1n} {vdd} {t0+29.25*bit} {vdd} {t0+29.25*bit+1n} 0
+ {t0+30*bit} 0 {t0+30*bit+1n} {vdd} {t0+30.25*bit} {vdd} {t0+30.25*bit+1n} 0
+ {t0+31*bit} 0 {t0+31*bit+1n} {vdd} {t0+31.75*bit} {vdd} {t0+31.75*bit+1n} 0
+ {t0+32*bit} 0 {t0+32*bit+1n} {vdd} {t0+32.75*bit} {vdd} {t0+32.75*bit+1n} 0
+ {t0+33*bit} 0 {t0+33*bit+1n} {vdd} {t0+33.75*bit} {vdd} {t0+33.75*bit+1n} 0
+ {t0+34*bit} 0 {t0+34*bit+1n} {vdd} {t0+34.75*bit} {vdd} {t0+34.75*bit+1n} 0
+ {t0+35*bit} 0 {t0+35*bit+1n} {vdd} {t0+35.75*bit} {vdd} {t0+35.75*bit+1n} 0
+ {t0+36*bit} 0 {t0+36*bit+1n} {vdd} {t0+36.25*bit} {vdd} {t0+36.25*bit+1n} 0
+ {t0+37*bit} 0 {t0+37*bit+1n} {vdd} {t0+37.25*bit} {vdd} {t0+37.25*bit+1n} 0
+ {t0+38*bit} 0 {t0+38*bit+1n} {vdd} {t0+38.25*bit} {vdd} {t0+38.25*bit+1n} 0
+ {t0+39*bit} 0 {t0+39*bit+1n} {vdd} {t0+39.75*bit} {vdd} {t0+39.75*bit+1n} 0
+ {t0+40*bit} 0 {t0+40*bit+1n} {vdd} {t0+40.675*bit} {vdd} {t0+40.675*bit+1n} 0
+ {t0+40.9*bit} 0 {t0+40.9*bit+1n} {vdd} {t0+41.125*bit} {vdd} {t0+41.125*bit+1n} 0
+ {t0+41.8*bit} 0 {t0+41.8*bit+1n} {vdd} {t0+42.475*bit} {vdd} {t0+42.475*bit+1n} 0
+ {t0+42.7*bit} 0 {t0+42.7*bit+1n} {vdd} {t0+43.375*bit} {vdd} {t0+43.375*bit+1n} 0
+ {t0+43.6*bit} 0 {t0+43.6*bit+1n} {vdd} {t0+44.275*bit} {vdd} {t0+44.275*bit+1n} 0
+ {t0+44.5*bit} 0 {t0+44.5*bit+1n} {vdd} {t0+44.725*bit} {vdd} {t0+44.725*bit+1n} 0
+ {t0+45.4*bit} 0 {t0+45.4*bit+1n} {vdd} {t0+46.075*bit} {vdd} {t0+46.075*bit+1n} 0
+ {t0+46.3*bit} 0 {t0+46.3*bit+1n} {vdd} {t0+46.525*bit} {vdd} {t0+46.525*bit+1n} 0
+ {t0+47.2*bit} 0 {t0+47.2*bit+1n} {vdd} {t0+47.875*bit} {vdd} {t0+47.875*bit+1n} 0
+ {t0+48.1*bit} 0 {t0+48.1*bit+1n} {vdd} {t0+48.325*bit} {vdd} {t0+48.325*bit+1n} 0
+ {t0+49*bit} 0 {t0+49*bit+1n} {vdd} {t0+49.225*bit} {vdd} {t0+49.225*bit+1n} 0
+ {t0+49.9*bit} 0 {t0+49.9*bit+1n} {vdd} {t0+50.125*bit} {vdd} {t0+50.125*bit+1n} 0
+ {t0+50.8*bit} 0 {t0+50.8*bit+1n} {vdd} {t0+51.05*bit} {vdd} {t0+51.05*bit+1n} 0
+ {t0+51.8*bit} 0 {t0+51.8*bit+1n} {vdd} {t0+52.55*bit} {vdd} {t0+52.55*bit+1n} 0
+ {t0+52.8*bit} 0 {t0+52.8*bit+1n} {vdd} {t0+53.05*bit} {vdd} {t0+53.05*bit+1n} 0
+ {t0+53.8*bit} 0 {t0+53.8*bit+1n} {vdd} {t0+54.05*bit} {vdd} {t0+54.05*bit+1n} 0
+ {t0+54.8*bit} 0 {t0+54.8*bit+1n} {vdd} {t0+55.55*bit} {vdd} {t0+55.55*bit+1n} 0
+ {t0+55.8*bit} 0 {t0+55.8*bit+1n} {vdd} {t0+56.05*bit} {vdd} {t0+56.05*bit+1n} 0
+ {t0+56.8*bit} 0 {t0+56.8*bit+1n} {vdd} {t0+57.55*bit} {vdd} {t0+57.55*bit+1n} 0
+ {t0+57.8*bit} 0 {t0+57.8*bit+1n} {vdd} {t0+58.55*bit} {vdd} {t0+58.55*bit+1n} 0
+ {t0+58.8*bit} 0 {t0+58.8*bit+1n} {vdd} {t0+59.05*bit} {vdd} {t0+59.05*bit+1n} 0
+ {t0+59.8*bit} 0 {t0+59.8*bit+1n} {vdd} {t0+60.05*bit} {vdd} {t0+60.05*bit+1n} 0
+ {t0+60.8*bit} 0 {t0+60.8*bit+1n} {vdd} {t0+61.55*bit} {vdd} {t0+61.55*bit+1n} 0
+ {t0+61.8*bit} 0 {t0+61.8*bit+1n} {vdd} {t0+62.55*bit} {vdd} {t0+62.55*bit+1n} 0
+ )
xdrive data 0 0 vb vb rxd sky130_fd_sc_hd__buf_2

* clock recovery and its loop, loaded as in rx_top
xedge vdd 0 rxd rst rxd_late rx_edge
xtmr vdd 0 en track rst vref ib_tmr rxc trip_b line_idle rx_timer
xlock vdd 0 en track kick rst trip_b vref ib_tmr ib_lck rx_lock
xlrxc rxc 0 0 vb vb rxc_b sky130_fd_sc_hd__clkbuf_4
xllate rxd_late 0 0 vb vb late_b sky130_fd_sc_hd__buf_1
clrxc rxc 0 80f
cllate rxd_late 0 20f
clidle line_idle 0 5f

* logic threshold and bit period for the measures
bhalf half 0 v={vdd/2}
bbit bit_s 0 v={bit}

* wire estimates of the parent
cw_vref vref 0 20f
cw_rxd rxd 0 10f
cw_rst rst 0 5f
cw_late rxd_late 0 5f
cw_gate gate 0 3f
cw_fb fb 0 3f
cw_trip_b trip_b 0 5f
cw_ib_lck ib_lck 0 5f
cw_track track 0 5f
cw_kick kick 0 5f

* Latches that a short pulse clears flipped inside one long step at reltol=1e-3, even at trtol=1
.options trtol=1 reltol=1e-4
.tran 1n {stop}

.control
set num_threads=1
save rxd rxc half bit_s v(xlock.timed_out) i(vdd)
run

* A failed let keeps the preset value, so every check below tests a preset
let threshold = -1
let period = -1
let threshold = v(half)[0]
let period = v(bit_s)[0]
if threshold le 0 or period le 0
  echo "the run has no waveforms"
  quit 1
end

* delay of every bit, rxd rising edge to the first rxc rising edge after it, within its bit
let bits = 64
let edges = vector(bits) * 0 - 1
let delays = vector(bits) * 0 - 1
let found = 1
let index = 1
while index le bits
  let t_rxd = -1
  let t_rxc = -1
  meas tran t_rxd when v(rxd)=$&threshold rise=$&index
  if t_rxd gt 0
    meas tran t_rxc when v(rxc)=$&threshold rise=1 td=$&t_rxd
  end
  let delay = -1
  let delay = t_rxc - t_rxd
  let missing = 1
  let missing = t_rxd lt 0 or t_rxc lt 0 or delay lt 0 or delay ge period
  if missing
    echo "bit $&index: no rxd edge or no rxc edge within the bit"
    let found = 0
  end
  let edges[index - 1] = t_rxd
  let delays[index - 1] = delay
  let index = index + 1
end
if found eq 0
  quit 1
end

* locked delay, from the 25th rxd edge to the end of the first 40 bits
let index = 24
let total = 0
while index lt 40
  let lock_delay_ns = delays[index] * 1e9
  let lock_delay_ratio = delays[index] / (period / 2)
  print lock_delay_ns
  print lock_delay_ratio
  let total = total + delays[index]
  let index = index + 1
end
let settled = total / 16
let lock_offset_ns = (settled - period / 2) * 1e9
print lock_offset_ns

* correction factor a bit after each period step
* The deviation from the settled delay falls as (1 - K)^k. The settled delay is the locked one after
* the step back, and 0.9 of it after the step down. K comes from a least-squares line through
* ln|deviation| of the first five bits after the step, up to the first under 1 ns or past the target.
let steps = vector(2)
let steps[0] = 40
let steps[1] = 52
let targets = vector(2)
let targets[0] = 0.9 * settled
let targets[1] = settled
let signs = vector(2)
let signs[0] = 1
let signs[1] = -1
let step = 0
while step lt 2
  let first = steps[step]
  let count = 0
  let sum_k = 0
  let sum_y = 0
  let sum_kk = 0
  let sum_ky = 0
  let k = 0
  let usable = 1
  while k lt 5
    let deviation = 0
    let deviation = (delays[first + k] - targets[step]) * signs[step]
    if deviation lt 1e-9
      let usable = 0
    end
    if usable
      let y = ln(deviation)
      let count = count + 1
      let sum_k = sum_k + k
      let sum_y = sum_y + y
      let sum_kk = sum_kk + k * k
      let sum_ky = sum_ky + k * y
    end
    let k = k + 1
  end
  if count lt 3
    echo "period step $&step: only $&count bits above 1 ns after the step, no correction factor"
    quit 1
  end
  let lock_k = -1
  let lock_k = 1 - exp((count * sum_ky - sum_k * sum_y) / (count * sum_kk - sum_k * sum_k))
  if lock_k lt 0.02
    echo "period step $&step: the delay does not settle, no correction factor"
    quit 1
  end
  print lock_k
  let step = step + 1
end

* idle timeout, from the last rxd rising edge
let t_timeout = -1
let t_last = edges[bits - 1]
meas tran t_timeout when v(xlock.timed_out)=$&threshold rise=1 td=$&t_last
if t_timeout lt 0
  echo "the timeout did not trip after the last edge"
  quit 1
end
let timeout_ns = (t_timeout - t_last) * 1e9
print timeout_ns

* supply current of the receiver's cells over the first 40 bits
let t_start = edges[0]
let t_end = edges[40]
let idd = -1
meas tran idd avg i(vdd) from=$&t_start to=$&t_end
if idd eq -1
  echo "no supply current"
  quit 1
end
let idd_ua = -idd * 1e6
print idd_ua
.endc
.end
