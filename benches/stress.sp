stress: rx_afe through the supply, cable and enable ramps in four orders
.include $ROOT/circuits/rx_afe.spice
.include $ROOT/benches/cable.spice

* ramp order
* 1: all together, 2: cable 20 us ahead and en following vdd,
* 3: cable 20 us ahead and en low throughout, 4: en raised 5 us after both
.param order=1
.param vdd_start={(order == 2 || order == 3) ? 20u : 0}
.param en_start={order == 4 ? 15u : vdd_start}
.param en_ramp={order == 4 ? 5n : 10u}
.param en_level={order == 3 ? 0 : vdd}
.param stop={order == 1 ? 15u : (order == 4 ? 25u : 35u)}

* supply ramps over 10 us; the bench drivers follow it
vdd vdd 0 pwl(0 0 {vdd_start} 0 {vdd_start + 10u} {vdd})
vbench vb 0 pwl(0 0 {vdd_start} 0 {vdd_start + 10u} {vdd})

* cable ramps from 0 over 10 us at the system end, through 50 ohm
vline line 0 pwl(0 0 10u {vcable})
rsource line system 50
xcable system probe 0 cable

* en through a kit buffer
ven en_in 0 pwl(0 0 {en_start} 0 {en_start + en_ramp} {en_level})
xben en_in 0 0 vb vb en sky130_fd_sc_hd__buf_2

* front end, loaded as in rx_top
xdut vdd 0 en 0 probe rxd rxc rxd_late line_idle rx_afe
xlrxc rxc 0 0 vb vb rxc_b sky130_fd_sc_hd__clkbuf_4
xlrxd rxd 0 0 vb vb rxd_b sky130_fd_sc_hd__inv_1
xllate rxd_late 0 0 vb vb late_b sky130_fd_sc_hd__buf_1
clrxc rxc 0 80f
cllate rxd_late 0 20f
clidle line_idle 0 5f

* Gear integration: trapezoidal ringing after fast edges would read as overvoltage
.options method=gear
.tran 5n {stop}

.control
set num_threads=1
set filetype=binary

* every node goes to the raw file that python/soa.py reads
run
write stress.raw
.endc
.end
