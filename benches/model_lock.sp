model_lock: rx_afe in track mode from a settled front end, 200 mVpp through the cable
.include $ROOT/circuits/rx_afe.spice
.include $ROOT/benches/cable.spice
.include $ROOT/tests/cases/lock_frame_bits.spice

vdd vdd 0 {vdd}
vbench vb 0 {vdd}

* cable driven from the system end through 50 ohm
vline line 0 {vcable}
.param amp=0.2
xbits unit 0 lock_frame_bits
ebits modulated line unit 0 {amp}
rsource modulated system 50
xcable system probe 0 cable

* en and track high from the operating point, each through a kit buffer
ven en_in 0 {vdd}
xben en_in 0 0 vb vb en sky130_fd_sc_hd__buf_2
vtrack track_in 0 {vdd}
xbtrack track_in 0 0 vb vb track sky130_fd_sc_hd__buf_2

* front end, loaded as in rx_top by the logic's clock and data pins and an output inverter
xdut vdd 0 en track probe rxd rxc rxd_late line_idle rx_afe
xlrxc rxc 0 0 vb vb rxc_b sky130_fd_sc_hd__clkbuf_4
xlrxd rxd 0 0 vb vb rxd_b sky130_fd_sc_hd__inv_1
xllate rxd_late 0 0 vb vb late_b sky130_fd_sc_hd__buf_1
clrxc rxc 0 80f
cllate rxd_late 0 20f
clidle line_idle 0 5f

* A latch that a short pulse clears can flip inside one long step at the default trtol of 7
* Leave device bypass out, because this bench judges edges.
.options trtol=1

.control
set num_threads=1
save probe rxd rxc rxd_late
tran 1n 34.6u
wrdata model_lock.dat v(probe) v(rxd) v(rxc) v(rxd_late)
.endc
.end
