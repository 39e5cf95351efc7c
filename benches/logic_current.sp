logic_current: synthesised logic on kit cells, driven by the decode run's own waveforms
.include $ROOT/build/logic/rx_logic.spice
.include $ROOT/benches/loads.spice
.include logic_inputs.spice

* The logic runs here on the PDK's transistor-level cells only to give its supply current, which
* the co-simulated decode cannot. Its clock comes from PWL sources, not from rx_timer. The run starts
* about 1 us ahead of the window, in a low phase of rxc, with every flip-flop's slave latch set by .ic
* to the state that Icarus gives there (logic_inputs.spice), and python/decode_bench.py fails the bench
* if any output ends the window in another state than in Icarus.

* the logic alone on vlogic; input sources and output loads on vbench
vlogic vlogic 0 {vdd}
vbench vb 0 {vdd}

xlogic vlogic 0 rxc rxd_late rst_n en tm line_idle
+ cfg0 cfg1 cfg2 cfg3 cfg4 cfg5 cfg6 cfg7 cfg8 cfg9 cfg10 cfg11 cfg12 cfg13 cfg14 cfg15
+ cfg16 cfg17 cfg18 cfg19 cfg20 cfg21 cfg22 cfg23 cfg24 cfg25 cfg26 cfg27 cfg28 cfg29 cfg30 cfg31
+ cfg32 cfg33 cfg34 cfg35 cfg36 cfg37 cfg38 cfg39 cfg40 cfg41 cfg42 cfg43 cfg44 cfg45 cfg46 cfg47
+ cfg48 cfg49 cfg50 cfg51 cfg52 cfg53 cfg54 cfg55 cfg56 cfg57 cfg58 cfg59 cfg60 cfg61 cfg62 cfg63
+ valid pass err0 err1 err2 err3 rx_logic
xload vb 0 rxd_late rxc valid pass err0 err1 err2 err3
+ cfg0 cfg1 cfg2 cfg3 cfg4 cfg5 cfg6 cfg7 cfg8 cfg9 cfg10 cfg11 cfg12 cfg13 cfg14 cfg15
+ cfg16 cfg17 cfg18 cfg19 cfg20 cfg21 cfg22 cfg23 cfg24 cfg25 cfg26 cfg27 cfg28 cfg29 cfg30 cfg31
+ cfg32 cfg33 cfg34 cfg35 cfg36 cfg37 cfg38 cfg39 cfg40 cfg41 cfg42 cfg43 cfg44 cfg45 cfg46 cfg47
+ cfg48 cfg49 cfg50 cfg51 cfg52 cfg53 cfg54 cfg55 cfg56 cfg57 cfg58 cfg59 cfg60 cfg61 cfg62 cfg63 rx_logic_loads

.options klu
.csparam window_start={window_start}
.csparam window_stop={window_stop}

.control
set num_threads=1
set outputs = ( valid pass err0 err1 err2 err3
+ cfg0 cfg1 cfg2 cfg3 cfg4 cfg5 cfg6 cfg7 cfg8 cfg9 cfg10 cfg11 cfg12 cfg13 cfg14 cfg15
+ cfg16 cfg17 cfg18 cfg19 cfg20 cfg21 cfg22 cfg23 cfg24 cfg25 cfg26 cfg27 cfg28 cfg29 cfg30 cfg31
+ cfg32 cfg33 cfg34 cfg35 cfg36 cfg37 cfg38 cfg39 cfg40 cfg41 cfg42 cfg43 cfg44 cfg45 cfg46 cfg47
+ cfg48 cfg49 cfg50 cfg51 cfg52 cfg53 cfg54 cfg55 cfg56 cfg57 cfg58 cfg59 cfg60 cfg61 cfg62 cfg63 )
save i(vlogic) $outputs
* let the step grow to 50 ns between input edges, where the logic is static
tran 10n $&window_stop 0 50n

* average supply current of the logic over the window
meas tran idd_avg avg i(vlogic) from=$&window_start to=$&window_stop
let idd_logic_ua = -idd_avg * 1e6
print idd_logic_ua

* print the state at the window's end for comparison with the co-simulation
let last = length(time) - 1
foreach name $outputs
  let wave = $name
  let level = wave[last]
  echo state $name $&level
end
.endc
.end
