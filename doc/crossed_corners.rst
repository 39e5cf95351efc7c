Crossed corners
===============

The locked corners pair ss transistors with res and cap high at 1.62 V, -40 °C and ff transistors with res and cap low at 1.98 V, 125 °C. The specification's ranges also allow the crossings below, so ``make crossed`` runs each block's shortest bench once at each of them, outside CI, and the timer bench with its 30 mismatch samples at the two crossings that reach the ends of the RC range. The benches and their configuration are in benches/crossed.toml, which adds these corners to signoff/funrx.toml and judges every row of that file at them. ``make crossed CROSSED_JOBS=N`` sets how many simulations run at once (3 by default).

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - res and cap
     - Supply
     - Temperature
   * - ss_rclow_n40C_1v62
     - ss
     - low
     - 1.62 V
     - -40 °C
   * - ff_rchigh_125C_1v98
     - ff
     - high
     - 1.98 V
     - 125 °C
   * - ss_125C_1v62
     - ss
     - high
     - 1.62 V
     - 125 °C
   * - ff_n40C_1v98
     - ff
     - low
     - 1.98 V
     - -40 °C
   * - ss_n40C_1v98
     - ss
     - high
     - 1.98 V
     - -40 °C
   * - ff_125C_1v62
     - ff
     - low
     - 1.62 V
     - 125 °C

The benches are bias_loop and bias_startup (reference and bias), amp_loop and coupling (input network, amplifier and slicer), timing (the front end with rx_edge and rx_timer), startup_en (recovery after en) and stress (power-up), 42 runs in all.

Timer over mismatch at the RC ends
----------------------------------

The sampling delay is Rb·Ct, which is longest with res and cap high at 125 °C and shortest with both low at -40 °C. The locked corners reach these ends with ss and ff transistors, and the crossings reach them with the other transistor corner: ff transistors at 1.98 V, 125 °C with res and cap high (ff_rchigh_125C_1v98), and ss transistors at 1.62 V, -40 °C with res and cap low (ss_rclow_n40C_1v62). ``make crossed`` runs the timer bench's 30 mismatch samples at both and records, from each sample's mean delay over its bits, the mean, the sigma, the least and the greatest sample and mean ± 3 sigma, with the command and the commit of the run. The table is in the last run below. The rows timer_sample_delay and timer_sample_sigma judge the same samples there. In the last run the block benches were simulated on commit 9a08e0c, which had rx_ref's divider in four units a leg, and the timer on the commit that its table names, with two units a leg.

Misses found and mended
-----------------------

Two binding figures were missed at the crossings when they were first run. Both blocks were mended, and the design notes give the cause of each.

.. list-table::
   :header-rows: 1

   * - Corner
     - Row
     - First figure
     - Fix
     - Figure after the fix
   * - ss_rclow_n40C_1v62
     - coupling_tau
     - 3.92 us (at least 4 us)
     - Cc from 86 to 100 MIM units
     - 4.56 us
   * - ff_rchigh_125C_1v98
     - sample_delay, and startup_en_first_bit through it
     - 338 to 340 ns (at most 335 ns), first_bit_ok 0
     - rx_timer's reset switch at L 0.3, Ct re-centred
     - 322 to 327 ns, first_bit_ok 1

sample_delay_stretch (200 to 300 ns) stays unmet at five of the six crossings, as at the locked corners. It is a stretch row, and the RC spread of the PDK alone is wider than its window.

An earlier run read cable_rxd_delay at 80.52 ns at ff_n40C_1v98, over its 60 ns, on one bit. The timing deck then ran with device bypass, which moves its figures at ff, -40 °C (finding R4-4 of the design review). The timing deck now runs without bypass, and the last run below reads 6.14 to 30.39 ns there. In that run every binding row is met at all six crossings. The closest are the largest overvoltage of the stress bench, 82.1 mV against 100 mV (ss_rclow_n40C_1v62, -40 °C, order 4), and cable_rxd_delay, 53.66 ns against 60 ns (ss_125C_1v62, 125 °C, after the run of '1' bits).

Last run
--------

.. include:: crossed_corners_table.rst
