decode: rx_top takes a 64-bit frame at 500 mVpp through the cable
.include $ROOT/circuits/rx_afe.spice
.include $ROOT/circuits/rx_top.spice
.include $ROOT/benches/cable.spice
.include $ROOT/benches/loads.spice
.include $ROOT/tests/cases/decode_bits.spice

* supplies: the receiver alone on vdd, bench drivers and loads on vbench
vdd vdd 0 {vdd}
vbench vb 0 {vdd}
ehalf half 0 vb 0 0.5

* cable driven from the system end through 50 ohm
vline line 0 {vcable}
* data at amp volts peak to peak, 500 mV unless set
.param amp=0.5
xbits unit 0 decode_bits
ebits modulated line unit 0 {amp}
rsource modulated system 50
xcable system probe 0 cable

* control pins through kit buffers: reset released at 0.5 us, en cycled after the frame
vrst rst_in 0 pwl(0 0 500n 0 505n {vdd})
ven en_in 0 pwl(0 {vdd} 50u {vdd} 50.005u 0 52u 0 52.005u {vdd})
vtm tm_in 0 0
xbrst rst_in 0 0 vb vb rst_n sky130_fd_sc_hd__buf_2
xben en_in 0 0 vb vb en sky130_fd_sc_hd__buf_2
xbtm tm_in 0 0 vb vb tm sky130_fd_sc_hd__buf_2

* logic in Icarus; python/decode_bench.py expands $ROOT here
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
set outputs = ( valid pass err0 err1 err2 err3
+ cfg0 cfg1 cfg2 cfg3 cfg4 cfg5 cfg6 cfg7 cfg8 cfg9 cfg10 cfg11 cfg12 cfg13 cfg14 cfg15
+ cfg16 cfg17 cfg18 cfg19 cfg20 cfg21 cfg22 cfg23 cfg24 cfg25 cfg26 cfg27 cfg28 cfg29 cfg30 cfg31
+ cfg32 cfg33 cfg34 cfg35 cfg36 cfg37 cfg38 cfg39 cfg40 cfg41 cfg42 cfg43 cfg44 cfg45 cfg46 cfg47
+ cfg48 cfg49 cfg50 cfg51 cfg52 cfg53 cfg54 cfg55 cfg56 cfg57 cfg58 cfg59 cfg60 cfg61 cfg62 cfg63 )
save half rxc xdut.rxd_late xdut.line_idle rst_n en tm i(vdd) $outputs
tran 10n 54u

* average supply current of the analog blocks over the frame
meas tran idd_avg avg i(vdd) from=1u to=49.5u
let idd_analog_ua = -idd_avg * 1e6
print idd_analog_ua

* compare the register with the word sent, after the en cycle; cfg0 holds the last bit
compose expect values 1 1 0 1 0 0 1 0 0 1 0 0 1 0 1 1 0 0 0 1 1 0 0 0 0 1 1 1 1 1 1 0
+ 0 1 1 0 1 0 0 1 1 1 1 1 0 0 0 0 1 1 0 0 0 0 1 1 1 0 1 0 0 1 0 1
let last = length(time) - 1
let threshold = half[last]
let wrong = 0
let index = 0
while index < 64
  let got = v(cfg$&index)[last] gt threshold
  if got ne expect[index]
    let wrong = wrong + 1
  end
  let index = index + 1
end
if valid[last] lt threshold
  let wrong = 64
end
let bit_errors = wrong
print bit_errors

* write the logic's inputs at full resolution and its outputs on a 10 ns grid for the current run
wrdata decode_inputs.dat rxc xdut.rxd_late rst_n en tm xdut.line_idle
linearize $outputs
wrdata decode_outputs.dat $outputs
.endc
.end
