startup_en: rx_afe enabled after the supply and cable ramps, first bit 50 us after en
.include $ROOT/circuits/rx_afe.spice
.include $ROOT/benches/cable.spice
.include $ROOT/tests/cases/startup_en_bits.spice

* supply and cable ramp from 0 over 10 us with en low
vdd vdd 0 pwl(0 0 10u {vdd})
vbench vb 0 pwl(0 0 10u {vdd})
vline line 0 pwl(0 0 10u {vcable})
* data at amp volts peak to peak, 200 mV unless set
.param amp=0.2
xbits unit 0 startup_en_bits
ebits modulated line unit 0 {amp}
rsource modulated system 50
xcable system probe 0 cable

* en rises at 15 us through a kit buffer
ven en_in 0 pwl(0 0 15u 0 15.005u {vdd})
xben en_in 0 0 vb vb en sky130_fd_sc_hd__buf_2

* front end, loaded as in rx_top
xdut vdd 0 en 0 probe rxd rxc rxd_late line_idle rx_afe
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
save rxd rxc xdut.aout
tran 2n 65.55u
wrdata startup_en.dat rxd rxc xdut.aout
.endc
.end
