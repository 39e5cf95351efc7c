Design review
=============

The plan was reviewed before any circuit was drawn, and again later from the specification and the plan alone. Each row below is a failing case that was shown for the plan, with its severity, the fix that was taken and the test or run that now covers it. A row marked pending has no covering run yet, and the reason is given.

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
     - tests/logic/tb_rx_logic.sv in pytest (stray edges after a frame, an en cycle, a short preamble). The decode bench ends with an en cycle before cfg is read. The logic bench around the model (logic_bench) is pending, because the model is not built.
   * - DR3
     - The test-mode checker started on the first '1', so one false '1' in the preamble or the idle line failed a good die.
     - high
     - The checker arms after eight '0' bits and locks on the five '1' bits that open PRBS-5, which count as the first five of the 62 checked bits.
     - tests/logic/tb_rx_logic.sv in pytest (a false '1' inside the preamble, a corrupted opening run, saturation, a single error). testmode on transistors at every corner.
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
     - A clock gate replaces 64 enable muxes. Every rx_top bench ends right after its last needed bit, and a 5 us run of rx_top at the slow corner sets each bench's time limit.
     - the run times in the design notes and the CI log.
   * - R2-1
     - After a test run the next preamble completed a frame that rx_shift had started on the PRBS data, so valid rose with PRBS bits in cfg.
     - high
     - rx_shift is held idle, with its clock gate closed, while tm is high.
     - tests/logic/tb_rx_logic.sv: a test run followed by a normal frame.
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
     - tests/logic/tb_rx_logic.sv: en low after a frame keeps cfg and valid.
