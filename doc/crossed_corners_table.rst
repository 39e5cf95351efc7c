.. This file is written by make crossed (python/crossed.py) and is not edited by hand.

Each block's shortest bench was run once at each crossing below, with rx_amp and rx_slicer extracted and the other cells from their schematics. A row that is missed or a bench that failed is listed as it was seen. The locked corners are not repeated here.

42 runs, 5 rows missed or failed.

ss_rclow_n40C_1v62 (ss, res and cap low, 1.62 V, -40 °C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Result
     - Figure
   * - bias_loop (rx_bias_ota and rx_bias)
     - bias_phase_margin
     - met
     - 67.9208 deg (at least 50) at ss_rclow_n40C_1v62 temp=-40.0
   * - bias_startup (rx_ref and rx_bias)
     - bias_startup
     - met
     - 9.38313 us (at most 50) at ss_rclow_n40C_1v62 temp=-40.0; 2 values from 4.2356 to 9.3831
   * - amp_loop (rx_input, rx_amp and rx_slicer)
     - amp_phase_margin
     - met
     - 60.9737 deg (at least 55) at ss_rclow_n40C_1v62 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 4.555129 us (at least 4) at ss_rclow_n40C_1v62 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 8.496094 % (at most 10) at ss_rclow_n40C_1v62 temp=-40.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 178.04 ns (at least 165, at most 335) at ss_rclow_n40C_1v62 temp=-40.0; 21 values from 178.04 to 178.29
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - missed
     - 178.04 ns (at least 200, at most 300) at ss_rclow_n40C_1v62 temp=-40.0; 21 values from 178.04 to 178.29, 21 outside
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 15.2 ns (at least 0, at most 60) at ss_rclow_n40C_1v62 temp=-40.0; 58 values from 15.2 to 26.46
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 37.5 ns (at least 20) at ss_rclow_n40C_1v62 temp=-40.0; 56 values from 37.5 to 203.01
   * - startup_en (rx_afe after en)
     - startup_en_first_bit
     - met
     - 1 (at least 1) at ss_rclow_n40C_1v62 temp=-40.0
   * - startup_en (rx_afe after en)
     - startup_en_first_bit_ss_125C
     - met
     - 1 (at least 1) at ss_rclow_n40C_1v62 temp=-40.0
   * - stress (rx_afe at power-up)
     - soa_overvoltage
     - met
     - 71.8 mV (at most 100) at ss_rclow_n40C_1v62 order=4 temp=-40.0; 4 values from 0 to 71.8
   * - stress (rx_afe at power-up)
     - soa_forward
     - met
     - 71.8 mV (at most 300) at ss_rclow_n40C_1v62 order=4 temp=-40.0; 4 values from 0 to 71.8
   * - stress (rx_afe at power-up)
     - soa_forward_ramp
     - met
     - 519.4 mV (at most 600) at ss_rclow_n40C_1v62 order=2 temp=-40.0; 4 values from 456.7 to 519.4

ff_rchigh_125C_1v98 (ff, res and cap high, 1.98 V, 125 °C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Result
     - Figure
   * - bias_loop (rx_bias_ota and rx_bias)
     - bias_phase_margin
     - met
     - 75.6335 deg (at least 50) at ff_rchigh_125C_1v98 temp=125.0
   * - bias_startup (rx_ref and rx_bias)
     - bias_startup
     - met
     - 9.540398 us (at most 50) at ff_rchigh_125C_1v98 temp=125.0; 2 values from 8.2285 to 9.5404
   * - amp_loop (rx_input, rx_amp and rx_slicer)
     - amp_phase_margin
     - met
     - 78.7671 deg (at least 55) at ff_rchigh_125C_1v98 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 10.11773 us (at least 4) at ff_rchigh_125C_1v98 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 0.649669 % (at most 10) at ff_rchigh_125C_1v98 temp=125.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 325.31 ns (at least 165, at most 335) at ff_rchigh_125C_1v98 temp=125.0; 46 values from 321.33 to 325.31
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - missed
     - 325.31 ns (at least 200, at most 300) at ff_rchigh_125C_1v98 temp=125.0; 46 values from 321.33 to 325.31, 46 outside
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 18.18 ns (at least 0, at most 60) at ff_rchigh_125C_1v98 temp=125.0; 62 values from 18.18 to 32.7
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 53.36 ns (at least 20) at ff_rchigh_125C_1v98 temp=125.0; 55 values from 53.36 to 197.14
   * - startup_en (rx_afe after en)
     - startup_en_first_bit
     - met
     - 1 (at least 1) at ff_rchigh_125C_1v98 temp=125.0
   * - startup_en (rx_afe after en)
     - startup_en_first_bit_ss_125C
     - met
     - 1 (at least 1) at ff_rchigh_125C_1v98 temp=125.0
   * - stress (rx_afe at power-up)
     - soa_overvoltage
     - met
     - 55.1 mV (at most 100) at ff_rchigh_125C_1v98 order=4 temp=125.0; 4 values from 0 to 55.1
   * - stress (rx_afe at power-up)
     - soa_forward
     - met
     - 55.1 mV (at most 300) at ff_rchigh_125C_1v98 order=4 temp=125.0; 4 values from 0 to 55.1
   * - stress (rx_afe at power-up)
     - soa_forward_ramp
     - met
     - 413.5 mV (at most 600) at ff_rchigh_125C_1v98 order=2 temp=125.0; 4 values from 191.1 to 413.5

ss_125C_1v62 (ss, res and cap high, 1.62 V, 125 °C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Result
     - Figure
   * - bias_loop (rx_bias_ota and rx_bias)
     - bias_phase_margin
     - met
     - 79.59 deg (at least 50) at ss_125C_1v62 temp=125.0
   * - bias_startup (rx_ref and rx_bias)
     - bias_startup
     - met
     - 9.505277 us (at most 50) at ss_125C_1v62 temp=125.0; 2 values from 7.7972 to 9.5053
   * - amp_loop (rx_input, rx_amp and rx_slicer)
     - amp_phase_margin
     - met
     - 74.0787 deg (at least 55) at ss_125C_1v62 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 9.281556 us (at least 4) at ss_125C_1v62 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 1.33063 % (at most 10) at ss_125C_1v62 temp=125.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 320.38 ns (at least 165, at most 335) at ss_125C_1v62 temp=125.0; 26 values from 315.39 to 320.38
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - missed
     - 320.38 ns (at least 200, at most 300) at ss_125C_1v62 temp=125.0; 26 values from 315.39 to 320.38, 26 outside
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 38.35 ns (at least 0, at most 60) at ss_125C_1v62 temp=125.0; 63 values from 21.74 to 38.35
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 55.98 ns (at least 20) at ss_125C_1v62 temp=125.0; 56 values from 55.98 to 194.46
   * - startup_en (rx_afe after en)
     - startup_en_first_bit
     - met
     - 1 (at least 1) at ss_125C_1v62 temp=125.0
   * - startup_en (rx_afe after en)
     - startup_en_first_bit_ss_125C
     - met
     - 1 (at least 1) at ss_125C_1v62 temp=125.0
   * - stress (rx_afe at power-up)
     - soa_overvoltage
     - met
     - 41.7 mV (at most 100) at ss_125C_1v62 order=4 temp=125.0; 4 values from 0 to 41.7
   * - stress (rx_afe at power-up)
     - soa_forward
     - met
     - 41.7 mV (at most 300) at ss_125C_1v62 order=4 temp=125.0; 4 values from 0 to 41.7
   * - stress (rx_afe at power-up)
     - soa_forward_ramp
     - met
     - 450 mV (at most 600) at ss_125C_1v62 order=2 temp=125.0; 4 values from 308.2 to 450

ff_n40C_1v98 (ff, res and cap low, 1.98 V, -40 °C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Result
     - Figure
   * - bias_loop (rx_bias_ota and rx_bias)
     - bias_phase_margin
     - met
     - 61.0368 deg (at least 50) at ff_n40C_1v98 temp=-40.0
   * - bias_startup (rx_ref and rx_bias)
     - bias_startup
     - met
     - 9.48926 us (at most 50) at ff_n40C_1v98 temp=-40.0; 2 values from 4.5187 to 9.4893
   * - amp_loop (rx_input, rx_amp and rx_slicer)
     - amp_phase_margin
     - met
     - 66.1379 deg (at least 55) at ff_n40C_1v98 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 4.884946 us (at least 4) at ff_n40C_1v98 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 7.718728 % (at most 10) at ff_n40C_1v98 temp=-40.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 176.32 ns (at least 165, at most 335) at ff_n40C_1v98 temp=-40.0; 20 values from 176.32 to 176.52
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - missed
     - 176.32 ns (at least 200, at most 300) at ff_n40C_1v98 temp=-40.0; 20 values from 176.32 to 176.52, 20 outside
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 5.2 ns (at least 0, at most 60) at ff_n40C_1v98 temp=-40.0; 61 values from 5.2 to 21.17
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 33.5 ns (at least 20) at ff_n40C_1v98 temp=-40.0; 55 values from 33.5 to 206.67
   * - startup_en (rx_afe after en)
     - startup_en_first_bit
     - met
     - 1 (at least 1) at ff_n40C_1v98 temp=-40.0
   * - startup_en (rx_afe after en)
     - startup_en_first_bit_ss_125C
     - met
     - 1 (at least 1) at ff_n40C_1v98 temp=-40.0
   * - stress (rx_afe at power-up)
     - soa_overvoltage
     - met
     - 61.2 mV (at most 100) at ff_n40C_1v98 order=4 temp=-40.0; 4 values from 0 to 61.2
   * - stress (rx_afe at power-up)
     - soa_forward
     - met
     - 59.6 mV (at most 300) at ff_n40C_1v98 order=4 temp=-40.0; 4 values from 0 to 59.6
   * - stress (rx_afe at power-up)
     - soa_forward_ramp
     - met
     - 481.8 mV (at most 600) at ff_n40C_1v98 order=2 temp=-40.0; 4 values from 325.6 to 481.8

ss_n40C_1v98 (ss, res and cap high, 1.98 V, -40 °C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Result
     - Figure
   * - bias_loop (rx_bias_ota and rx_bias)
     - bias_phase_margin
     - met
     - 63.9883 deg (at least 50) at ss_n40C_1v98 temp=-40.0
   * - bias_startup (rx_ref and rx_bias)
     - bias_startup
     - met
     - 9.35442 us (at most 50) at ss_n40C_1v98 temp=-40.0; 2 values from 7.1086 to 9.3544
   * - amp_loop (rx_input, rx_amp and rx_slicer)
     - amp_phase_margin
     - met
     - 81.11739 deg (at least 55) at ss_n40C_1v98 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 7.976642 us (at least 4) at ss_n40C_1v98 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 3.804189 % (at most 10) at ss_n40C_1v98 temp=-40.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 288.96 ns (at least 165, at most 335) at ss_n40C_1v98 temp=-40.0; 20 values from 287.52 to 288.96
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - met
     - 288.96 ns (at least 200, at most 300) at ss_n40C_1v98 temp=-40.0; 20 values from 287.52 to 288.96
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 5.11 ns (at least 0, at most 60) at ss_n40C_1v98 temp=-40.0; 64 values from 5.11 to 27.44
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 86.22 ns (at least 20) at ss_n40C_1v98 temp=-40.0; 56 values from 86.22 to 164.11
   * - startup_en (rx_afe after en)
     - startup_en_first_bit
     - met
     - 1 (at least 1) at ss_n40C_1v98 temp=-40.0
   * - startup_en (rx_afe after en)
     - startup_en_first_bit_ss_125C
     - met
     - 1 (at least 1) at ss_n40C_1v98 temp=-40.0
   * - stress (rx_afe at power-up)
     - soa_overvoltage
     - met
     - 60.3 mV (at most 100) at ss_n40C_1v98 order=4 temp=-40.0; 4 values from 0 to 60.3
   * - stress (rx_afe at power-up)
     - soa_forward
     - met
     - 60.3 mV (at most 300) at ss_n40C_1v98 order=4 temp=-40.0; 4 values from 0 to 60.3
   * - stress (rx_afe at power-up)
     - soa_forward_ramp
     - met
     - 519.3 mV (at most 600) at ss_n40C_1v98 order=2 temp=-40.0; 4 values from 389.9 to 519.3

ff_125C_1v62 (ff, res and cap low, 1.62 V, 125 °C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Result
     - Figure
   * - bias_loop (rx_bias_ota and rx_bias)
     - bias_phase_margin
     - met
     - 77.7696 deg (at least 50) at ff_125C_1v62 temp=125.0
   * - bias_startup (rx_ref and rx_bias)
     - bias_startup
     - met
     - 9.54894 us (at most 50) at ff_125C_1v62 temp=125.0; 2 values from 4.9242 to 9.5489
   * - amp_loop (rx_input, rx_amp and rx_slicer)
     - amp_phase_margin
     - met
     - 62.4805 deg (at least 55) at ff_125C_1v62 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 5.213586 us (at least 4) at ff_125C_1v62 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 8.155409 % (at most 10) at ff_125C_1v62 temp=125.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 193.48 ns (at least 165, at most 335) at ff_125C_1v62 temp=125.0; 24 values from 193.48 to 193.73
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - missed
     - 193.48 ns (at least 200, at most 300) at ff_125C_1v62 temp=125.0; 24 values from 193.48 to 193.73, 24 outside
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 18.52 ns (at least 0, at most 60) at ff_125C_1v62 temp=125.0; 62 values from 18.52 to 29.62
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 46.04 ns (at least 20) at ff_125C_1v62 temp=125.0; 56 values from 46.04 to 191.93
   * - startup_en (rx_afe after en)
     - startup_en_first_bit
     - met
     - 1 (at least 1) at ff_125C_1v62 temp=125.0
   * - startup_en (rx_afe after en)
     - startup_en_first_bit_ss_125C
     - met
     - 1 (at least 1) at ff_125C_1v62 temp=125.0
   * - stress (rx_afe at power-up)
     - soa_overvoltage
     - met
     - 53.1 mV (at most 100) at ff_125C_1v62 order=4 temp=125.0; 4 values from 0 to 53.1
   * - stress (rx_afe at power-up)
     - soa_forward
     - met
     - 53.1 mV (at most 300) at ff_125C_1v62 order=4 temp=125.0; 4 values from 0 to 53.1
   * - stress (rx_afe at power-up)
     - soa_forward_ramp
     - met
     - 414.9 mV (at most 600) at ff_125C_1v62 order=2 temp=125.0; 4 values from 282.1 to 414.9
