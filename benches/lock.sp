lock: rx_afe in the period-locked mode, a frame from en, an idle gap of 20 us and a second frame
.include $ROOT/circuits/rx_afe.spice
.include $ROOT/benches/cable.spice
.include $ROOT/tests/cases/lock_bits.spice

* supplies: the receiver alone on vdd, bench drivers and loads on vbench
vdd vdd 0 {vdd}
vbench vb 0 {vdd}

* cable driven from the system end through 50 ohm
vline line 0 {vcable}
* data at amp volts peak to peak, 200 mV unless set
.param amp=0.2
xbits unit 0 lock_bits
ebits modulated line unit 0 {amp}
rsource modulated system 50
xcable system probe 0 cable

* en rises at 1 us through a kit buffer with track already high, the first bit at 1.5 us
ven en_in 0 pwl(0 0 1u 0 1.005u {vdd})
xben en_in 0 0 vb vb en sky130_fd_sc_hd__buf_2
vtrack track_in 0 {vdd}
xbtrack track_in 0 0 vb vb track sky130_fd_sc_hd__buf_2

* front end, loaded as in rx_top
xdut vdd 0 en track probe rxd rxc rxd_late line_idle rx_afe
xlrxc rxc 0 0 vb vb rxc_b sky130_fd_sc_hd__clkbuf_4
xlrxd rxd 0 0 vb vb rxd_b sky130_fd_sc_hd__inv_1
xllate rxd_late 0 0 vb vb late_b sky130_fd_sc_hd__buf_1
clrxc rxc 0 80f
cllate rxd_late 0 20f
clidle line_idle 0 5f

* A latch that a short pulse clears can flip inside one long step at the default trtol of 7
.options trtol=1

.control
set num_threads=1
save probe rxd rxc rxd_late i(vdd)
tran 1n 118.6u

* supply current over the locked part of the second frame
meas tran idd_avg avg i(vdd) from=90u to=118.5u
let idd_ua = -idd_avg * 1e6
print idd_ua
wrdata lock.dat v(probe) v(rxd) v(rxc) v(rxd_late)
.endc
.end
