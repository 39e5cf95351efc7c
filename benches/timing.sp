timing: rx_afe recovers data and sampling clock from 200 mVpp through the cable
.include $ROOT/circuits/rx_afe.spice
.include $ROOT/benches/cable.spice
.include $ROOT/tests/cases/timing_bits.spice

vdd vdd 0 {vdd}
vbench vb 0 {vdd}

* cable driven from the system end through 50 ohm
vline line 0 {vcable}
* data at amp volts peak to peak, 200 mV unless set
.param amp=0.2
xbits unit 0 timing_bits
ebits modulated line unit 0 {amp}
rsource modulated system 50
xcable system probe 0 cable

* en through a kit buffer
ven en_in 0 {vdd}
xben en_in 0 0 vb vb en sky130_fd_sc_hd__buf_2

* front end, loaded as in rx_top by the logic's clock and data pins and an output inverter
xdut vdd 0 en 0 probe rxd rxc rxd_late line_idle rx_afe
xlrxc rxc 0 0 vb vb rxc_b sky130_fd_sc_hd__clkbuf_4
xlrxd rxd 0 0 vb vb rxd_b sky130_fd_sc_hd__inv_1
xllate rxd_late 0 0 vb vb late_b sky130_fd_sc_hd__buf_1
clrxc rxc 0 80f
cllate rxd_late 0 20f
clidle line_idle 0 5f

* A latch that a short pulse clears can flip inside one long step at the default trtol of 7
* Leave device bypass out: at ff, 1.98 V, -40 C it dropped opening rxd edges and read the guard 11 ns high.
.options trtol=1

.control
set num_threads=1
save probe rxd rxc xdut.aout xdut.vref rxd_late
tran 1n 65.2u
wrdata timing.dat v(probe) v(rxd) v(rxc) v(xdut.aout) v(xdut.vref) v(rxd_late)
.endc
.end
