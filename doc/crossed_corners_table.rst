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

- ff_rchigh_125C_1v98: ``signoff sim benches/crossed.toml timer --corner ff_rchigh_125C_1v98 --at temp=125 -j 7 --out build/crossed/ff_rchigh_125C_1v98/timer`` on commit 3417806.
- ss_rclow_n40C_1v62: ``signoff sim benches/crossed.toml timer --corner ss_rclow_n40C_1v62 --at temp=-40 -j 7 --out build/crossed/ss_rclow_n40C_1v62/timer`` on commit 3417806.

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
     - 58.7852 deg (at least 55) at ss_rclow_n40C_1v62 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 4.562507 us (at least 4) at ss_rclow_n40C_1v62 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 8.374884 % (at most 10) at ss_rclow_n40C_1v62 temp=-40.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 185.57 ns (at least 165, at most 335) at ss_rclow_n40C_1v62 temp=-40.0; 23 values from 185.57 to 185.83
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - missed
     - 185.57 ns (at least 200, at most 300) at ss_rclow_n40C_1v62 temp=-40.0; 23 values from 185.57 to 185.83, 23 outside
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 18.25 ns (at least 0, at most 60) at ss_rclow_n40C_1v62 temp=-40.0; 123 values from 18.25 to 36.36
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 37.29 ns (at least 20) at ss_rclow_n40C_1v62 temp=-40.0; 120 values from 37.29 to 201.74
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
     - 82.1 mV (at most 100) at ss_rclow_n40C_1v62 order=4 temp=-40.0; 4 values from 0 to 82.1
   * - stress (rx_afe at power-up)
     - soa_forward
     - met
     - 82.1 mV (at most 300) at ss_rclow_n40C_1v62 order=4 temp=-40.0; 4 values from 0 to 82.1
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
     - 76.2182 deg (at least 55) at ff_rchigh_125C_1v98 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 9.93349 us (at least 4) at ff_rchigh_125C_1v98 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 1.178162 % (at most 10) at ff_rchigh_125C_1v98 temp=125.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 319.14 ns (at least 165, at most 335) at ff_rchigh_125C_1v98 temp=125.0; 78 values from 317.98 to 319.14
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - missed
     - 319.14 ns (at least 200, at most 300) at ff_rchigh_125C_1v98 temp=125.0; 78 values from 317.98 to 319.14, 78 outside
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 46.47 ns (at least 0, at most 60) at ff_rchigh_125C_1v98 temp=125.0; 122 values from 19.55 to 46.47
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 48.4 ns (at least 20) at ff_rchigh_125C_1v98 temp=125.0; 120 values from 48.4 to 200.85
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
     - 48.4 mV (at most 300) at ff_rchigh_125C_1v98 order=4 temp=125.0; 4 values from 0 to 48.4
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
     - 71.6243 deg (at least 55) at ss_125C_1v62 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 8.979929 us (at least 4) at ss_125C_1v62 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 2.380383 % (at most 10) at ss_125C_1v62 temp=125.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 320.89 ns (at least 165, at most 335) at ss_125C_1v62 temp=125.0; 41 values from 320.35 to 320.89
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - missed
     - 320.89 ns (at least 200, at most 300) at ss_125C_1v62 temp=125.0; 41 values from 320.35 to 320.89, 41 outside
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 53.66 ns (at least 0, at most 60) at ss_125C_1v62 temp=125.0; 126 values from 23.32 to 53.66
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 45.95 ns (at least 20) at ss_125C_1v62 temp=125.0; 120 values from 45.95 to 203.54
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
     - 45.8 mV (at most 100) at ss_125C_1v62 order=4 temp=125.0; 4 values from 0 to 45.8
   * - stress (rx_afe at power-up)
     - soa_forward
     - met
     - 45.8 mV (at most 300) at ss_125C_1v62 order=4 temp=125.0; 4 values from 0 to 45.8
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
     - 63.6344 deg (at least 55) at ff_n40C_1v98 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 4.865236 us (at least 4) at ff_n40C_1v98 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 7.915586 % (at most 10) at ff_n40C_1v98 temp=-40.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 177.07 ns (at least 165, at most 335) at ff_n40C_1v98 temp=-40.0; 28 values from 177.07 to 177.59
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - missed
     - 177.07 ns (at least 200, at most 300) at ff_n40C_1v98 temp=-40.0; 28 values from 177.07 to 177.59, 28 outside
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 6.14 ns (at least 0, at most 60) at ff_n40C_1v98 temp=-40.0; 124 values from 6.14 to 30.39
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 28.7 ns (at least 20) at ff_n40C_1v98 temp=-40.0; 120 values from 28.7 to 210.96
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
     - 65.6 mV (at most 100) at ff_n40C_1v98 order=4 temp=-40.0; 4 values from 0 to 65.6
   * - stress (rx_afe at power-up)
     - soa_forward
     - met
     - 65.6 mV (at most 300) at ff_n40C_1v98 order=4 temp=-40.0; 4 values from 0 to 65.6
   * - stress (rx_afe at power-up)
     - soa_forward_ramp
     - met
     - 481.8 mV (at most 600) at ff_n40C_1v98 order=2 temp=-40.0; 4 values from 325 to 481.8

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
     - 78.5352 deg (at least 55) at ss_n40C_1v98 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 7.927594 us (at least 4) at ss_n40C_1v98 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 4.01013 % (at most 10) at ss_n40C_1v98 temp=-40.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 287.92 ns (at least 165, at most 335) at ss_n40C_1v98 temp=-40.0; 32 values from 287.55 to 287.92
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - met
     - 287.92 ns (at least 200, at most 300) at ss_n40C_1v98 temp=-40.0; 32 values from 287.55 to 287.92
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 5.51 ns (at least 0, at most 60) at ss_n40C_1v98 temp=-40.0; 126 values from 5.51 to 40.65
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 79.28 ns (at least 20) at ss_n40C_1v98 temp=-40.0; 120 values from 79.28 to 170.36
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
     - 61.9 mV (at most 100) at ss_n40C_1v98 order=4 temp=-40.0; 4 values from 0 to 61.9
   * - stress (rx_afe at power-up)
     - soa_forward
     - met
     - 61.9 mV (at most 300) at ss_n40C_1v98 order=4 temp=-40.0; 4 values from 0 to 61.9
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
     - 60.0503 deg (at least 55) at ff_125C_1v62 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 5.172349 us (at least 4) at ff_125C_1v62 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 8.550668 % (at most 10) at ff_125C_1v62 temp=125.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 198.75 ns (at least 165, at most 335) at ff_125C_1v62 temp=125.0; 40 values from 198.75 to 199.56
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - missed
     - 198.75 ns (at least 200, at most 300) at ff_125C_1v62 temp=125.0; 40 values from 198.75 to 199.56, 40 outside
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 20.48 ns (at least 0, at most 60) at ff_125C_1v62 temp=125.0; 122 values from 20.48 to 39.51
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 43.6 ns (at least 20) at ff_125C_1v62 temp=125.0; 118 values from 43.6 to 192.45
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
     - 45.4 mV (at most 300) at ff_125C_1v62 order=4 temp=125.0; 4 values from 0 to 45.4
   * - stress (rx_afe at power-up)
     - soa_forward_ramp
     - met
     - 414.9 mV (at most 600) at ff_125C_1v62 order=2 temp=125.0; 4 values from 282 to 414.9
