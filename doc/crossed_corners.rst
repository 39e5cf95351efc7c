Crossed corners
===============

The locked corners pair ss transistors with res and cap high at 1.62 V, -40 °C and ff transistors with res and cap low at 1.98 V, 125 °C. The specification's ranges also allow the crossings below, so ``make crossed`` runs each block's shortest bench once at each of them, outside CI. The benches and their configuration are in benches/crossed.toml, which adds these corners to signoff/funrx.toml and judges every row of that file at them.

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

Last run
--------

.. include:: crossed_corners_table.rst
