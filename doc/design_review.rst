Design review
=============

The plan was reviewed before any circuit was drawn, and again later from the specification and the plan alone. Each row below is a failing case that was shown for the plan, with its severity, the fix that was taken and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With aout on the slicer's non-inverting input, rxd was high while the cable was low. Every '0' decoded as '1', yet the sampling delay still read about 250 ns.
     - high
     - aout drives the slicer's inverting input and vref the other, so rxd follows the cable.
     - decode at tt (decode_errors), and the timing bench's cable-to-rxd delay on every bit (project row cable_rxd_delay, 0 to 60 ns).
   * - DR2
     - An idle AC-coupled line drifts onto the threshold, so the die's offset can make a stray rxd edge after a frame, and rxc shifted a false '1' into cfg.
     - high
     - Framing: 32 '0' bits, a '1' start bit and 64 data bits. rx_shift arms after eight '0' bits, takes exactly 64 bits through a clock gate and raises valid. en low returns the framing to idle and keeps cfg.
     - the logic bench around the model (logic_bench at tt, tests/logic/tb_model_logic.sv): a 50 us idle after a frame with the input-referred offset at +20, -20 and -5 mV, then an en cycle, with cfg and valid unchanged, and a check that the negative offsets did make stray clock edges. The RTL testbench (rtl_logic) and the decode bench's closing en cycle.
   * - DR3
     - The test-mode checker started on the first '1', so one false '1' in the preamble or the idle line failed a good die.
     - high
     - The checker arms after eight '0' bits and locks on the five '1' bits that open PRBS-5, which count as the first five of the 62 checked bits.
     - the logic bench around the model: a false '1' at preamble bits 4 and 13, a stray '1' on the idle line in test mode, and a corrupted opening run that must leave pass low. The RTL testbench (rtl_logic) and testmode on transistors at every corner.
   * - DR4
     - res_high_po has a positive temperature coefficient and the MIM none, so Rb·Ct peaks with res and cap high at 125 °C, a case no corner ran.
     - medium
     - Discharge centred near 225 ns with small fixed delays. The sampling-delay, phase-margin and bias start-up rows run at -40 and 125 °C at every corner.
     - the locked rows with both temperature ends, in the sign-off run.
   * - DR5
     - first_bit_ok could read 1 for a blocked receiver, and the bias and coupling recovery after the ramp were not bounded.
     - medium
     - first_bit_ok needs exactly one rxc edge 165 to 335 ns after the rxd edge of the '1' at 50 us, with rxd high there. The bias must settle within 5 us of the ramp.
     - startup at every corner (python/post.py), which also prints when aout last left a rail; bias_startup at every corner and both temperatures.
   * - DR6
     - Trip levels read at aout against vref hold only the slicer's offset, and a slow triangle is attenuated by the coupling.
     - low
     - The trip midpoint is taken against aout's mean over whole periods of a 100 kHz, 80 mVpp triangle, and referred by the measured gain.
     - offset at tt with 30 samples, referred by the gain at 1 MHz. tests/test_offset_method.py applies 5 mV in series with the amplifier's non-inverting input to a copy and requires a shift of 3.33 ± 0.25 mV (3.19 mV read).
   * - DR7
     - A 16-bit preamble is only 1.1 time constants at the slow corner, so the first frame bits lose margin.
     - low
     - 32 preamble bits (2.2 time constants).
     - timing at every corner measures every bit of a 32-bit preamble and 32 data bits, and prints first_bits_margin_mv, the input-referred distance of aout from vref at the sampling edges of the first eight data bits (57 mV at the slow corner, 125 °C, with 200 mVpp).
   * - DR8
     - The CPU budget undercounted the transistors, and the rx_top runs overran CI.
     - medium
     - A clock gate replaces 64 enable muxes. Every rx_top bench ends right after its last needed bit, runs the logic in Icarus and loads the logic's bridged outputs with capacitors. timing and startup_en run with device bypass. Each time limit is several times a normal run, so only a hung simulation reaches it.
     - the run times in the design notes and the CI log.
   * - R2-1
     - After a test run the next preamble completed a frame that rx_shift had started on the PRBS data, so valid rose with PRBS bits in cfg.
     - high
     - rx_shift is held idle, with its clock gate closed, while tm is high.
     - the logic bench around the model and the RTL testbench: a test run followed by a normal frame, with cfg and valid unchanged by the test run.
   * - R2-2
     - A bias that never restarts after en passed the start-up row, because settling was judged against the final current.
     - high
     - Settling is judged against VDD/(2 Rb) at the corner, from a replica of Rb in the bench, and a run that never gets there prints no figure. The start-up circuit is static, so it fires on every rising en.
     - bias_startup, whose second figure is from en rising.
   * - R2-3
     - A legal frame sent soon after en rises can be lost while the coupling network recovers.
     - medium
     - The interface requires at least 50 us of '0' bits between en rising and the start bit.
     - startup_en (project row startup_en_first_bit): en rises 5 us after the ramps and the '1' comes 50 us later.
   * - R2-4
     - It was not defined whether valid survives en low.
     - low
     - en low keeps valid with cfg. Only rst_n or a new start bit clears valid.
     - the logic bench around the model and the RTL testbench: en low after a frame keeps cfg and valid, and they survive en rising again.
   * - R3-1
     - In the whole-receiver decode at tt, ngspice stepped 3 to 9 ns across the recovered clock's edges, and the transistor-level flip-flops of the logic skipped counts and moved on falling clock edges, so decode read 64 errors and test mode never passed while rxd and rxc were right.
     - high
     - The rx_top benches run the synthesised gate-level netlist with the PDK's cell models in Icarus, as a d_cosim instance inside the same ngspice run. Every analog block stays on transistors.
     - decode_errors at tt; testmode_errors and testmode_pass at every corner.
   * - R3-2
     - With en low while vdd and the cable ramp, Cc drove 10 to 20 uA through Rin and Rf into the undriven aout. sum reached 2.84 V at 1.62 V supply, and aout forward-biased the output PMOS drain by 0.8 V. With en high and the cable 20 us ahead of vdd, sum reached 2.00 V.
     - high
     - While en is low, or the bias start-up is still active, switches in rx_input hold the summing node to vss. While vdd is down, an lvt diode in its own p-well clamps the summing node into vdd.
     - stress at every corner and both temperature ends, in four ramp orders (project rows soa_overvoltage, soa_forward and soa_forward_ramp); startup_en and its row at ss, 125 °C for the recovery.
   * - R3-3
     - Each rising en made the bias start-up kick drag fb to -0.87 V through the Miller capacitor, and xmsup saw 2.85 V from source to gate.
     - medium
     - The bias loop is compensated by 13 pF from gate to vdd in place of the Miller capacitor to fb, so fb stays above -27 mV in every order.
     - the stress rows, whose fourth order raises en after the ramps; bias_loop and bias_startup.
   * - R3-4
     - The distance from rxc to rxd's falling edges, which decides each bit, was printed nowhere. It was 32 to 35 ns at the worst corners.
     - medium
     - The timing bench prints the guard on every bit and the delay from the probe-end edge.
     - project row sample_guard at every corner and both temperature ends.
   * - R3-5
     - testmode, startup and startup_en ran only at each corner's own temperature, so ss at 125 °C and ff at -40 °C never ran the whole receiver.
     - medium
     - Project rows run testmode at ss, 125 °C and ff, -40 °C, and startup and startup_en at ss, 125 °C.
     - those project rows.
   * - R3-6
     - At reltol=1e-3 and the default trtol, rx_timer's clear latch flipped inside one 1 ns step in three of 36 cold-corner runs, so rxc came 5 to 11 ns after an rxd edge and a '0' read as '1'.
     - medium
     - Every bench that judges bits or edges runs at trtol=1.
     - timing, timer, offset and startup_en at trtol=1, and the co-simulated benches through XSPICE. The timing bench at ss, 1.62 V, -40 °C moved by at most 0.18 ns at reltol=1e-4 (design notes).
   * - R3-7
     - With en low the divider is off, so vref cannot hold the input network, and with vdd at 0 no switch has gate drive.
     - high
     - A switch to vss while vdd is up, and a clamp that needs no supply while it ramps. Forward bias is held to 0.3 V once vdd is up and to 0.6 V while it ramps.
     - the stress rows in all four ramp orders; startup_en.
   * - R3-8
     - With the logic in Icarus, ngspice's supply current leaves the logic out.
     - low
     - decode adds the logic's current from a transistor-level run of the synthesised netlist driven by the same run's own waveforms over the busiest 10 us, and prints both parts.
     - supply_current at tt.
   * - R3-9
     - The logic's timing constraints were to state a data window of 40 ns either side of the sampling edge, wider than the analog gives.
     - low
     - The guard row's 20 ns is the input window of the constraints.
     - sample_guard, and the flow bench, whose constraints hold rxd stable 20 ns either side of each rxc edge (flow_setup_slack and flow_hold_slack at the slow and fast corners).
   * - R4-1
     - Timer mismatch at the slow RC ends. 30 samples at ff transistors with res and cap high, 1.98 V, 125 °C gave a mean of 325.7 ns and a sigma of 4.25 ns, so mean + 3 sigma reached 338.4 ns. The timer's copy of the bias current ran near weak inversion.
     - high
     - The source and the timer's copy are pfet_01v8_lvt at W 45, L 18 and the ramp mirror nfet_01v8 at W 10, L 20, both in strong inversion. Ct was then centred between the two 3-sigma ends.
     - project rows timer_sample_delay and timer_sample_sigma (at most 0.8% of the delay), 30 samples at every corner and both temperature ends; ``make crossed`` with 30 samples at the two crossed RC ends (doc/crossed_corners.rst).
   * - R4-2
     - MIM plates past the kit's limits (Ct 34.6 um, the bias compensation 80 um, rx_ref's decoupling 35 um). As legal units, the perimeter term adds about 1.4% to Ct at cap high.
     - medium
     - Every MIM is an array of units of at most 30 um a side in the schematic, and Ct was centred with the units simulated.
     - sample_delay, timer_sample_delay and timer_sample_sigma at every corner and both temperature ends.
   * - R4-3
     - A run of 65 '1' bits at ss, 1.62 V, 125 °C lifts the cable-to-rxd delay from 25 to 43 ns and cuts the guard to 34.9 ns, while the timing pattern had at most five '1' bits in a row.
     - medium
     - The timing pattern gains a run of 32 '1' bits and a run of 32 '0' bits after the mixed word.
     - sample_delay, cable_rxd_delay, sample_guard and model_delay on the 128-bit pattern at every corner and both temperature ends.
   * - R4-4
     - bypass=1 in the timing deck moved its figures at ff, -40 °C (five opening bits without an rxd edge, the guard 11 ns high), and it had been checked only at ss and tt, -40 °C.
     - high
     - No device bypass in timing, startup_en or the logic-current run. testmode was run with and without it at every corner and both temperature ends, and its rxc edges moved by up to 36 ns at ff, -40 °C, so the rx_top benches lost it too.
     - the design note "Device bypass in the front-end benches", with the comparison; every bench of the sign-off run.
   * - R4-5
     - The guard was measured to rxd, but the logic samples rxd_late, up to 10 ns later.
     - medium
     - guard_ns is measured from each rxc edge to the nearest rxd_late falling edge. The figure to rxd is printed as guard_rxd_ns.
     - sample_guard at every corner and both temperature ends; tests/test_post.py.
   * - R4-6
     - The planted Miller-capacitor fault was caught by an open circuit, because the shortened plate missed the nulling resistor's strap.
     - high
     - The strap meets the plate next to its fixed corner, so it connects at any size.
     - the [[fault]] miller_cap_halved of signoff/core.toml, which passes LVS and reads a phase margin below 55 degrees.
   * - R4-7
     - The outer fingers of both ABBA input pairs needed 3.4 and 4.4 mV more gate voltage from the diffusion-edge stress, which extraction cannot see, and the two sides' drain areas differed.
     - high
     - Every matched pair of the core is two mirrored strips with dummies at both ends, so both sides have the same sa, sb and drain area. benches/lod_pairs.sp simulates each finger with its drawn sa and sb, and a pending row starting with 'tool:' says why it stands in.
     - rows lod_amp_in to lod_slicer_mirror of signoff/core.toml (at most 0.3 mV at tt), the [[fault]] pair_dummy_missing, and offset at tt with 30 samples.
   * - R4-8
     - inp and inn of both drawn cells were met3 pads inside the routing channel, unreachable from above.
     - medium
     - Every port ends on metal at the cell's edge, the inputs symmetric about the pair.
     - pending: the assembly of the front end, which connects every port, is not drawn yet. tests/test_layout.py checks that every label lies on the cell's edge.
   * - R4-9
     - rx_slicer's output inverter sat inside the input pair's ring and the latch's n-well, and neither cell's loads were common-centroid.
     - low
     - The output stage has its own ring and well, and every load pair is a common-centroid quad.
     - tests/test_layout.py (equal centroids and sa and sb sets of every quad); offset at tt; DRC and LVS of signoff/core.toml.
   * - R4-10
     - The README and the datasheet gave figures from an older commit, and the datasheet's offset histogram plotted the two 3-sigma bounds of values.csv as samples.
     - medium
     - Both are written from one named sign-off run. The histogram reads the figure of every sample from the run folders.
     - tests/test_datasheet.py on a values.csv and sample logs written by signoff; make datasheet.
   * - R4-11
     - rx_bias's W 80 mirrors used nf=4 with the junction areas of one finger.
     - low
     - Every fingered device carries the junction areas of its fingers.
     - pending: LVS compares no areas, so only the review of the drawn rx_bias can check them.
   * - R4-12
     - The hysteresis row measures mostly slicer delay times the triangle's slope, and the static hysteresis is far below the 4 mV that was meant.
     - low
     - The row stays. The static width is recorded beside it.
     - project row hysteresis_static (benches/slicer_static.sp at tt) and the design note "Static hysteresis".
   * - R5-1
     - A single replica ramp of 2·Ct, reset only once it has tripped, settles at 2·τ = 1.5·T at the slow RC end, so rxc lands on the '1' falling edge.
     - high
     - Ramp B in rx_timer, reset by a one-shot on each rxc edge, and a tri-state phase-frequency detector.
     - lock_block (rows lock_block_delay and lock_gain) and lock (rows lock_bits and lock_delay) at every corner and both temperature ends, each from the ratiometric start. The fault of ramp B with half its units (tests/faults/ramp_b_half_units.patch) must fail lock_block_delay.
   * - R5-2
     - With the replica locked to T, the sampling delay is T/2 plus half the reset pulse and comparator delays, up to 265 ns against 260 ns.
     - medium
     - A two-stage replica counts both fixed delays twice, so they cancel down to stage mismatch.
     - lock_block_delay and lock_delay (240 to 260 ns) at every corner and both temperature ends; the 30 mismatch samples at the RC ends are rows of benches/lock_spread.toml, run by make lock-spread outside CI and not run yet (lock-spread in signoff/pending).
   * - R5-3
     - After en the coupling recovers for 25 to 44 bits before '0' bits give rxd edges, and with en tied high nothing presets the loop capacitor.
     - medium
     - The loop capacitor is held at the ratiometric point while en, track or kick says so and after an idle timeout, and lock is counted from the first rxd edge.
     - lock at every corner and both temperature ends: en raised after the supplies with track high, a frame, 20 us of idle line and a second frame, with lock_bits counted from the first rxd edge of each frame, and the second frame's start bit and 64 data bits read at the rxc edges (lock_frame_errors).
   * - R5-4
     - rx_lock carrying the timer's current in both modes would make the specification's rows run on a path that the chip does not have, and a replica of Ct in another cell cannot share Ct's centroid.
     - medium
     - Ramp B and its units live in rx_timer beside Ct, and rx_lock's transconductor is switched off in the ratiometric mode. Ct is now two units of 23.085 um, which leaves room for ramp B in one common-centroid array.
     - The specification's rows run with track low on rx_afe with rx_lock and ramp B in it, whose transconductor leaked 0.08 nA into ib with track low in an open-loop deck at ff, 1.98 V, 125 °C, which is not committed. pending: the assembly of nine leaves and sample_delay_lock with rx_lock extracted wait for the drawing.
   * - R5-5
     - Mismatch runs of the whole front end with the cable at three periods would add about 300 CPU-minutes to CI.
     - medium
     - Mismatch runs go on block benches. Ramp B and rx_lock made every front-end bench about twice as slow, and a lock_block sample takes about 5 minutes, so the 30 samples at the RC ends run outside CI (make lock-spread).
     - the CI wall and CPU time of each run, in the README; ci-time and lock-spread in signoff/pending.
   * - R6-1
     - '0' bits armed the framing before a 20 us gap, and the first '0' after it, sampled as '1', started a frame.
     - high
     - rx_timer's line_idle holds the framing idle after six quiet sampling delays.
     - idle_frame rows and idle_delay.
