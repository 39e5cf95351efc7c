coupling: time constant and droop of the input coupling, from a 200 mV step at the cable
.include $ROOT/circuits/rx_afe.spice
.include $ROOT/benches/cable.spice

vdd vdd 0 {vdd}
vbench vb 0 {vdd}

* 200 mV step with a 5 ns edge at 2 us, from the system end through 50 ohm
vline system_emf 0 pwl(0 {vcable} 2u {vcable} 2.005u {vcable + 0.2})
rsource system_emf system 50
xcable system probe 0 cable

ven en_in 0 {vdd}
xben en_in 0 0 vb vb en sky130_fd_sc_hd__buf_2
xdut vdd 0 en 0 probe rxd rxc rxd_late line_idle rx_afe
clidle line_idle 0 5f
xlrxc rxc 0 0 vb vb rxc_b sky130_fd_sc_hd__clkbuf_4
xlrxd rxd 0 0 vb vb rxd_b sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save xdut.aout
tran 2n 5.2u

* excursion of aout from its rest level after the step
meas tran rest find v(xdut.aout) at=1.99u
meas tran early find v(xdut.aout) at=2.05u
meas tran level_end find v(xdut.aout) at=2.425u
meas tran late find v(xdut.aout) at=5.05u
let first = early - rest
let droop_pct = 100 * (1 - (level_end - rest) / first)
let coupling_tau_us = 3.0 / ln(first / (late - rest))
print droop_pct coupling_tau_us
.endc
.end
