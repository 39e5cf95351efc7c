startup: rx_top after a supply and cable ramp, first bit at 50 us
.include $ROOT/circuits/rx_afe.spice
.include $ROOT/circuits/rx_top.spice
.include $ROOT/benches/cable.spice
.include $ROOT/benches/loads.spice
.include $ROOT/tests/cases/startup_bits.spice

* supply and cable ramp from 0 over 10 us; the bench drivers follow the supply
vdd vdd 0 pwl(0 0 10u {vdd})
vbench vb 0 pwl(0 0 10u {vdd})

* cable driven from the system end through 50 ohm
vline line 0 pwl(0 0 10u {vcable})
* data at amp volts peak to peak, 200 mV unless set
.param amp=0.2
xbits unit 0 startup_bits
ebits modulated line unit 0 {amp}
rsource modulated system 50
xcable system probe 0 cable

* control pins through kit buffers: en high, reset released 5 us after the ramp
vrst rst_in 0 pwl(0 0 15u 0 15.005u {vdd})
xbrst rst_in 0 0 vb vb rst_n sky130_fd_sc_hd__buf_2
xben vb 0 0 vb vb en sky130_fd_sc_hd__buf_2
xbtm 0 0 0 vb vb tm sky130_fd_sc_hd__buf_2

* logic in Icarus; signoff copies the .vvp into the run folder
.model logic_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/rx_logic_cosim.vvp"]

* receiver and its loads
xdut vdd 0 en rst_n tm 0 probe rxd rxc valid pass err0 err1 err2 err3
+ cfg0 cfg1 cfg2 cfg3 cfg4 cfg5 cfg6 cfg7 cfg8 cfg9 cfg10 cfg11 cfg12 cfg13 cfg14 cfg15
+ cfg16 cfg17 cfg18 cfg19 cfg20 cfg21 cfg22 cfg23 cfg24 cfg25 cfg26 cfg27 cfg28 cfg29 cfg30 cfg31
+ cfg32 cfg33 cfg34 cfg35 cfg36 cfg37 cfg38 cfg39 cfg40 cfg41 cfg42 cfg43 cfg44 cfg45 cfg46 cfg47
+ cfg48 cfg49 cfg50 cfg51 cfg52 cfg53 cfg54 cfg55 cfg56 cfg57 cfg58 cfg59 cfg60 cfg61 cfg62 cfg63 rx_top
xload vb 0 rxd rxc valid pass err0 err1 err2 err3
+ cfg0 cfg1 cfg2 cfg3 cfg4 cfg5 cfg6 cfg7 cfg8 cfg9 cfg10 cfg11 cfg12 cfg13 cfg14 cfg15
+ cfg16 cfg17 cfg18 cfg19 cfg20 cfg21 cfg22 cfg23 cfg24 cfg25 cfg26 cfg27 cfg28 cfg29 cfg30 cfg31
+ cfg32 cfg33 cfg34 cfg35 cfg36 cfg37 cfg38 cfg39 cfg40 cfg41 cfg42 cfg43 cfg44 cfg45 cfg46 cfg47
+ cfg48 cfg49 cfg50 cfg51 cfg52 cfg53 cfg54 cfg55 cfg56 cfg57 cfg58 cfg59 cfg60 cfg61 cfg62 cfg63 rx_top_loads

* Tighten reltol to 1e-4 because at 1e-3 rxc rose, fell and rose again within 10 ns in two bits of
* decode at tt, and each extra edge shifted the register once more (28 bit errors).
* Leave device bypass out: at ff, 1.98 V, -40 C it lost the first five rxc edges of testmode
* and moved the next ones by up to 36 ns.
.options klu reltol=1e-4

.control
set num_threads=1
save rxd rxc xdut.xafe.aout
tran 10n 50.55u
wrdata startup.dat rxd rxc xdut.xafe.aout
.endc
.end
