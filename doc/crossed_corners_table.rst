.. This file is written by make crossed (python/crossed.py) and is not edited by hand.

Each block's shortest bench was run once at each crossing below, with rx_amp and rx_slicer extracted and the other cells from their schematics. A row that is missed or a bench that failed is listed as it was seen. The locked corners are not repeated here.

44 runs, 5 rows missed or failed.

Timer over mismatch at the RC ends
----------------------------------

The timer bench ran its 30 mismatch samples at the two RC crossings. Each sample's figure is mean_delay_ns, the mean sampling delay of its bits, in ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Mean
     - Sigma
     - Least
     - Greatest
     - Mean - 3 sigma
     - Mean + 3 sigma
   * - ff_rchigh_125C_1v98 (ff, res and cap high, 1.98 V, 125 °C)
     - 30
     - 318.72
     - 1.53
     - 315.54
     - 321.92
     - 314.13
     - 323.31
   * - ss_rclow_n40C_1v62 (ss, res and cap low, 1.62 V, -40 °C)
     - 30
     - 185.53
     - 0.94
     - 183.86
     - 187.40
     - 182.71
     - 188.35

The runs were made with these commands:

- ff_rchigh_125C_1v98: ``signoff sim benches/crossed.toml timer --corner ff_rchigh_125C_1v98 --at temp=125 -j 3 --out build/crossed/ff_rchigh_125C_1v98/timer`` on commit c37d46f.
- ss_rclow_n40C_1v62: ``signoff sim benches/crossed.toml timer --corner ss_rclow_n40C_1v62 --at temp=-40 -j 3 --out build/crossed/ss_rclow_n40C_1v62/timer`` on commit c37d46f.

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
     - 66.7553 deg (at least 50) at ss_rclow_n40C_1v62 temp=-40.0
   * - bias_startup (rx_ref and rx_bias)
     - bias_startup
     - met
     - 9.369382 us (at most 50) at ss_rclow_n40C_1v62 temp=-40.0; 2 values from 4.5019 to 9.3694
   * - amp_loop (rx_input, rx_amp and rx_slicer)
     - amp_phase_margin
     - met
     - 58.7853 deg (at least 55) at ss_rclow_n40C_1v62 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 4.562512 us (at least 4) at ss_rclow_n40C_1v62 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 8.374823 % (at most 10) at ss_rclow_n40C_1v62 temp=-40.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 185.54 ns (at least 165, at most 335) at ss_rclow_n40C_1v62 temp=-40.0; 26 values from 185.54 to 185.84
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - missed
     - 185.54 ns (at least 200, at most 300) at ss_rclow_n40C_1v62 temp=-40.0; 26 values from 185.54 to 185.84, 26 outside
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 18.24 ns (at least 0, at most 60) at ss_rclow_n40C_1v62 temp=-40.0; 118 values from 18.24 to 36.36
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 37.33 ns (at least 20) at ss_rclow_n40C_1v62 temp=-40.0; 119 values from 37.33 to 201.73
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
     - 89.2 mV (at most 100) at ss_rclow_n40C_1v62 order=4 temp=-40.0; 4 values from 0 to 89.2
   * - stress (rx_afe at power-up)
     - soa_forward
     - met
     - 89.2 mV (at most 300) at ss_rclow_n40C_1v62 order=4 temp=-40.0; 4 values from 0 to 89.2
   * - stress (rx_afe at power-up)
     - soa_forward_ramp
     - met
     - 519.4 mV (at most 600) at ss_rclow_n40C_1v62 order=2 temp=-40.0; 4 values from 456.6 to 519.4
   * - timer (rx_edge and rx_timer with reference and bias, 30 mismatch samples)
     - timer_sample_delay
     - met
     - 183.838 ns (at least 165, at most 335) at ss_rclow_n40C_1v62 temp=-40.0 sample 10; 119 values from 183.84 to 187.43
   * - timer (rx_edge and rx_timer with reference and bias, 30 mismatch samples)
     - timer_sample_sigma
     - met
     - 0.005068279 (at most 0.008) at ss_rclow_n40C_1v62 temp=-40.0, sigma/mean of 30 samples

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
     - 71.0506 deg (at least 50) at ff_rchigh_125C_1v98 temp=125.0
   * - bias_startup (rx_ref and rx_bias)
     - bias_startup
     - met
     - 9.614987 us (at most 50) at ff_rchigh_125C_1v98 temp=125.0; 2 values from 8.2858 to 9.615
   * - amp_loop (rx_input, rx_amp and rx_slicer)
     - amp_phase_margin
     - met
     - 76.2178 deg (at least 55) at ff_rchigh_125C_1v98 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 9.933411 us (at least 4) at ff_rchigh_125C_1v98 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 1.178401 % (at most 10) at ff_rchigh_125C_1v98 temp=125.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 319.11 ns (at least 165, at most 335) at ff_rchigh_125C_1v98 temp=125.0; 79 values from 317.91 to 319.11
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - missed
     - 319.11 ns (at least 200, at most 300) at ff_rchigh_125C_1v98 temp=125.0; 79 values from 317.91 to 319.11, 79 outside
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 46.47 ns (at least 0, at most 60) at ff_rchigh_125C_1v98 temp=125.0; 125 values from 19.55 to 46.47
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 48.37 ns (at least 20) at ff_rchigh_125C_1v98 temp=125.0; 120 values from 48.37 to 200.87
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
     - 51.7 mV (at most 100) at ff_rchigh_125C_1v98 order=4 temp=125.0; 4 values from 0 to 51.7
   * - stress (rx_afe at power-up)
     - soa_forward
     - met
     - 49.4 mV (at most 300) at ff_rchigh_125C_1v98 order=4 temp=125.0; 4 values from 0 to 49.4
   * - stress (rx_afe at power-up)
     - soa_forward_ramp
     - met
     - 413.5 mV (at most 600) at ff_rchigh_125C_1v98 order=2 temp=125.0; 4 values from 190.8 to 413.5
   * - timer (rx_edge and rx_timer with reference and bias, 30 mismatch samples)
     - timer_sample_delay
     - met
     - 322.166 ns (at least 165, at most 335) at ff_rchigh_125C_1v98 temp=125.0 sample 7; 117 values from 315.14 to 322.17
   * - timer (rx_edge and rx_timer with reference and bias, 30 mismatch samples)
     - timer_sample_sigma
     - met
     - 0.004800802 (at most 0.008) at ff_rchigh_125C_1v98 temp=125.0, sigma/mean of 30 samples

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
     - 75.0895 deg (at least 50) at ss_125C_1v62 temp=125.0
   * - bias_startup (rx_ref and rx_bias)
     - bias_startup
     - met
     - 9.615615 us (at most 50) at ss_125C_1v62 temp=125.0; 2 values from 8.2357 to 9.6156
   * - amp_loop (rx_input, rx_amp and rx_slicer)
     - amp_phase_margin
     - met
     - 71.6237 deg (at least 55) at ss_125C_1v62 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 8.979902 us (at least 4) at ss_125C_1v62 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 2.380483 % (at most 10) at ss_125C_1v62 temp=125.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 320.91 ns (at least 165, at most 335) at ss_125C_1v62 temp=125.0; 42 values from 320.37 to 320.91
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - missed
     - 320.91 ns (at least 200, at most 300) at ss_125C_1v62 temp=125.0; 42 values from 320.37 to 320.91, 42 outside
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 53.66 ns (at least 0, at most 60) at ss_125C_1v62 temp=125.0; 127 values from 23.32 to 53.66
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 45.96 ns (at least 20) at ss_125C_1v62 temp=125.0; 120 values from 45.96 to 203.59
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
     - 49.7 mV (at most 100) at ss_125C_1v62 order=4 temp=125.0; 4 values from 0 to 49.7
   * - stress (rx_afe at power-up)
     - soa_forward
     - met
     - 49.7 mV (at most 300) at ss_125C_1v62 order=4 temp=125.0; 4 values from 0 to 49.7
   * - stress (rx_afe at power-up)
     - soa_forward_ramp
     - met
     - 450 mV (at most 600) at ss_125C_1v62 order=2 temp=125.0; 4 values from 308.1 to 450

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
     - 60.5604 deg (at least 50) at ff_n40C_1v98 temp=-40.0
   * - bias_startup (rx_ref and rx_bias)
     - bias_startup
     - met
     - 9.490437 us (at most 50) at ff_n40C_1v98 temp=-40.0; 2 values from 4.537 to 9.4904
   * - amp_loop (rx_input, rx_amp and rx_slicer)
     - amp_phase_margin
     - met
     - 63.634 deg (at least 55) at ff_n40C_1v98 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 4.866109 us (at least 4) at ff_n40C_1v98 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 7.905162 % (at most 10) at ff_n40C_1v98 temp=-40.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 177.03 ns (at least 165, at most 335) at ff_n40C_1v98 temp=-40.0; 29 values from 177.03 to 177.61
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - missed
     - 177.03 ns (at least 200, at most 300) at ff_n40C_1v98 temp=-40.0; 29 values from 177.03 to 177.61, 29 outside
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 6.14 ns (at least 0, at most 60) at ff_n40C_1v98 temp=-40.0; 125 values from 6.14 to 30.38
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 28.73 ns (at least 20) at ff_n40C_1v98 temp=-40.0; 118 values from 28.73 to 210.55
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
     - 83.1 mV (at most 100) at ff_n40C_1v98 order=4 temp=-40.0; 4 values from 0 to 83.1
   * - stress (rx_afe at power-up)
     - soa_forward
     - met
     - 83.1 mV (at most 300) at ff_n40C_1v98 order=4 temp=-40.0; 4 values from 0 to 83.1
   * - stress (rx_afe at power-up)
     - soa_forward_ramp
     - met
     - 481.8 mV (at most 600) at ff_n40C_1v98 order=2 temp=-40.0; 4 values from 325.2 to 481.8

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
     - 60.7076 deg (at least 50) at ss_n40C_1v98 temp=-40.0
   * - bias_startup (rx_ref and rx_bias)
     - bias_startup
     - met
     - 9.366058 us (at most 50) at ss_n40C_1v98 temp=-40.0; 2 values from 7.4626 to 9.3661
   * - amp_loop (rx_input, rx_amp and rx_slicer)
     - amp_phase_margin
     - met
     - 78.5348 deg (at least 55) at ss_n40C_1v98 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 7.927573 us (at least 4) at ss_n40C_1v98 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 4.010227 % (at most 10) at ss_n40C_1v98 temp=-40.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 287.92 ns (at least 165, at most 335) at ss_n40C_1v98 temp=-40.0; 33 values from 287.56 to 287.92
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - met
     - 287.92 ns (at least 200, at most 300) at ss_n40C_1v98 temp=-40.0; 33 values from 287.56 to 287.92
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 5.51 ns (at least 0, at most 60) at ss_n40C_1v98 temp=-40.0; 124 values from 5.51 to 40.64
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 79.31 ns (at least 20) at ss_n40C_1v98 temp=-40.0; 120 values from 79.31 to 170.45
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
     - 66.8 mV (at most 100) at ss_n40C_1v98 order=4 temp=-40.0; 4 values from 0 to 66.8
   * - stress (rx_afe at power-up)
     - soa_forward
     - met
     - 66.8 mV (at most 300) at ss_n40C_1v98 order=4 temp=-40.0; 4 values from 0 to 66.8
   * - stress (rx_afe at power-up)
     - soa_forward_ramp
     - met
     - 519.3 mV (at most 600) at ss_n40C_1v98 order=2 temp=-40.0; 4 values from 389.8 to 519.3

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
     - 74.6173 deg (at least 50) at ff_125C_1v62 temp=125.0
   * - bias_startup (rx_ref and rx_bias)
     - bias_startup
     - met
     - 9.631261 us (at most 50) at ff_125C_1v62 temp=125.0; 2 values from 5.0216 to 9.6313
   * - amp_loop (rx_input, rx_amp and rx_slicer)
     - amp_phase_margin
     - met
     - 60.0504 deg (at least 55) at ff_125C_1v62 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 5.17231 us (at least 4) at ff_125C_1v62 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 8.551092 % (at most 10) at ff_125C_1v62 temp=125.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 198.57 ns (at least 165, at most 335) at ff_125C_1v62 temp=125.0; 34 values from 198.57 to 199.54
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - missed
     - 198.57 ns (at least 200, at most 300) at ff_125C_1v62 temp=125.0; 34 values from 198.57 to 199.54, 34 outside
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 39.52 ns (at least 0, at most 60) at ff_125C_1v62 temp=125.0; 121 values from 20.49 to 39.52
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 43.54 ns (at least 20) at ff_125C_1v62 temp=125.0; 120 values from 43.54 to 192.46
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
     - 49.2 mV (at most 100) at ff_125C_1v62 order=4 temp=125.0; 4 values from 0 to 49.2
   * - stress (rx_afe at power-up)
     - soa_forward
     - met
     - 46.4 mV (at most 300) at ff_125C_1v62 order=4 temp=125.0; 4 values from 0 to 46.4
   * - stress (rx_afe at power-up)
     - soa_forward_ramp
     - met
     - 414.9 mV (at most 600) at ff_125C_1v62 order=2 temp=125.0; 4 values from 282 to 414.9
