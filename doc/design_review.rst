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
