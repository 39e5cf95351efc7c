.. This file is written by make crossed (python/crossed.py) and is not edited by hand.

Each block's shortest bench was run once at each crossing below, with rx_amp and rx_slicer extracted and the other cells from their schematics. A row that is missed or a bench that failed is listed as it was seen. The locked corners are not repeated here.

44 runs, 6 rows missed or failed.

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

- ff_rchigh_125C_1v98: ``signoff sim benches/crossed.toml timer --corner ff_rchigh_125C_1v98 --at temp=125 -j 3 --out build/crossed/ff_rchigh_125C_1v98/timer`` on commit 48ee6ab.
- ss_rclow_n40C_1v62: ``signoff sim benches/crossed.toml timer --corner ss_rclow_n40C_1v62 --at temp=-40 -j 3 --out build/crossed/ss_rclow_n40C_1v62/timer`` on commit 48ee6ab.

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
     - 9.36886 us (at most 50) at ss_rclow_n40C_1v62 temp=-40.0; 2 values from 4.5086 to 9.3689
   * - amp_loop (rx_input, rx_amp and rx_slicer)
     - amp_phase_margin
     - met
     - 60.9398 deg (at least 55) at ss_rclow_n40C_1v62 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 4.555284 us (at least 4) at ss_rclow_n40C_1v62 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 8.494444 % (at most 10) at ss_rclow_n40C_1v62 temp=-40.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 185.17 ns (at least 165, at most 335) at ss_rclow_n40C_1v62 temp=-40.0; 31 values from 185.17 to 185.63
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - missed
     - 185.17 ns (at least 200, at most 300) at ss_rclow_n40C_1v62 temp=-40.0; 31 values from 185.17 to 185.63, 31 outside
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 15.31 ns (at least 0, at most 60) at ss_rclow_n40C_1v62 temp=-40.0; 57 values from 15.31 to 26.51
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 44.61 ns (at least 20) at ss_rclow_n40C_1v62 temp=-40.0; 55 values from 44.61 to 195.7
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
     - 31.2 mV (at most 100) at ss_rclow_n40C_1v62 order=4 temp=-40.0; 4 values from 0 to 31.2
   * - stress (rx_afe at power-up)
     - soa_forward
     - met
     - 31.2 mV (at most 300) at ss_rclow_n40C_1v62 order=4 temp=-40.0; 4 values from 0 to 31.2
   * - stress (rx_afe at power-up)
     - soa_forward_ramp
     - met
     - 519.4 mV (at most 600) at ss_rclow_n40C_1v62 order=2 temp=-40.0; 4 values from 456.7 to 519.4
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
     - 9.615073 us (at most 50) at ff_rchigh_125C_1v98 temp=125.0; 2 values from 8.2953 to 9.6151
   * - amp_loop (rx_input, rx_amp and rx_slicer)
     - amp_phase_margin
     - met
     - 78.877 deg (at least 55) at ff_rchigh_125C_1v98 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 10.10798 us (at least 4) at ff_rchigh_125C_1v98 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 0.6773765 % (at most 10) at ff_rchigh_125C_1v98 temp=125.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 319.17 ns (at least 165, at most 335) at ff_rchigh_125C_1v98 temp=125.0; 49 values from 317.36 to 319.17
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - missed
     - 319.17 ns (at least 200, at most 300) at ff_rchigh_125C_1v98 temp=125.0; 49 values from 317.36 to 319.17, 49 outside
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 18.08 ns (at least 0, at most 60) at ff_rchigh_125C_1v98 temp=125.0; 62 values from 18.08 to 32.54
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 58.94 ns (at least 20) at ff_rchigh_125C_1v98 temp=125.0; 56 values from 58.94 to 190.66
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
     - 34.1 mV (at most 300) at ff_rchigh_125C_1v98 order=4 temp=125.0; 4 values from 0 to 34.1
   * - stress (rx_afe at power-up)
     - soa_forward_ramp
     - met
     - 413.5 mV (at most 600) at ff_rchigh_125C_1v98 order=2 temp=125.0; 4 values from 191 to 413.5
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
     - 9.615681 us (at most 50) at ss_125C_1v62 temp=125.0; 2 values from 8.2451 to 9.6157
   * - amp_loop (rx_input, rx_amp and rx_slicer)
     - amp_phase_margin
     - met
     - 73.9873 deg (at least 55) at ss_125C_1v62 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 9.28306 us (at least 4) at ss_125C_1v62 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 1.326604 % (at most 10) at ss_125C_1v62 temp=125.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 321.04 ns (at least 165, at most 335) at ss_125C_1v62 temp=125.0; 44 values from 319.73 to 321.04
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - missed
     - 321.04 ns (at least 200, at most 300) at ss_125C_1v62 temp=125.0; 44 values from 319.73 to 321.04, 44 outside
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 38.55 ns (at least 0, at most 60) at ss_125C_1v62 temp=125.0; 63 values from 21.87 to 38.55
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 55.05 ns (at least 20) at ss_125C_1v62 temp=125.0; 56 values from 55.05 to 194.23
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
     - 60.5604 deg (at least 50) at ff_n40C_1v98 temp=-40.0
   * - bias_startup (rx_ref and rx_bias)
     - bias_startup
     - met
     - 9.490374 us (at most 50) at ff_n40C_1v98 temp=-40.0; 2 values from 4.5437 to 9.4904
   * - amp_loop (rx_input, rx_amp and rx_slicer)
     - amp_phase_margin
     - met
     - 66.234 deg (at least 55) at ff_n40C_1v98 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 4.877442 us (at least 4) at ff_n40C_1v98 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 7.792688 % (at most 10) at ff_n40C_1v98 temp=-40.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 176.98 ns (at least 165, at most 335) at ff_n40C_1v98 temp=-40.0; 33 values from 176.98 to 177.6
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - missed
     - 176.98 ns (at least 200, at most 300) at ff_n40C_1v98 temp=-40.0; 33 values from 176.98 to 177.6, 33 outside
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - missed
     - 80.52 ns (at least 0, at most 60) at ff_n40C_1v98 temp=-40.0; 57 values from 17.57 to 80.52, 1 outside
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 45.83 ns (at least 20) at ff_n40C_1v98 temp=-40.0; 55 values from 45.83 to 202.92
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
     - 45.9 mV (at most 100) at ff_n40C_1v98 order=4 temp=-40.0; 4 values from 0 to 45.9
   * - stress (rx_afe at power-up)
     - soa_forward
     - met
     - 45.9 mV (at most 300) at ff_n40C_1v98 order=4 temp=-40.0; 4 values from 0 to 45.9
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
     - 60.7076 deg (at least 50) at ss_n40C_1v98 temp=-40.0
   * - bias_startup (rx_ref and rx_bias)
     - bias_startup
     - met
     - 9.365888 us (at most 50) at ss_n40C_1v98 temp=-40.0; 2 values from 7.4726 to 9.3659
   * - amp_loop (rx_input, rx_amp and rx_slicer)
     - amp_phase_margin
     - met
     - 81.01314 deg (at least 55) at ss_n40C_1v98 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 7.965543 us (at least 4) at ss_n40C_1v98 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 3.850583 % (at most 10) at ss_n40C_1v98 temp=-40.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 287.85 ns (at least 165, at most 335) at ss_n40C_1v98 temp=-40.0; 39 values from 287.12 to 287.85
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - met
     - 287.85 ns (at least 200, at most 300) at ss_n40C_1v98 temp=-40.0; 39 values from 287.12 to 287.85
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 6.83 ns (at least 0, at most 60) at ss_n40C_1v98 temp=-40.0; 63 values from 6.83 to 27.62
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 87.34 ns (at least 20) at ss_n40C_1v98 temp=-40.0; 56 values from 87.34 to 162.61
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
     - 34.9 mV (at most 100) at ss_n40C_1v98 order=4 temp=-40.0; 4 values from 0 to 34.9
   * - stress (rx_afe at power-up)
     - soa_forward
     - met
     - 34.9 mV (at most 300) at ss_n40C_1v98 order=4 temp=-40.0; 4 values from 0 to 34.9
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
     - 74.6173 deg (at least 50) at ff_125C_1v62 temp=125.0
   * - bias_startup (rx_ref and rx_bias)
     - bias_startup
     - met
     - 9.631272 us (at most 50) at ff_125C_1v62 temp=125.0; 2 values from 5.028 to 9.6313
   * - amp_loop (rx_input, rx_amp and rx_slicer)
     - amp_phase_margin
     - met
     - 62.5522 deg (at least 55) at ff_125C_1v62 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 5.220021 us (at least 4) at ff_125C_1v62 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 8.089726 % (at most 10) at ff_125C_1v62 temp=125.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 198.8 ns (at least 165, at most 335) at ff_125C_1v62 temp=125.0; 40 values from 198.8 to 199.65
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - missed
     - 198.8 ns (at least 200, at most 300) at ff_125C_1v62 temp=125.0; 40 values from 198.8 to 199.65, 40 outside
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 18.38 ns (at least 0, at most 60) at ff_125C_1v62 temp=125.0; 63 values from 18.38 to 29.4
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 51.13 ns (at least 20) at ff_125C_1v62 temp=125.0; 55 values from 51.13 to 186.16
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
     - 43 mV (at most 300) at ff_125C_1v62 order=4 temp=125.0; 4 values from 0 to 43
   * - stress (rx_afe at power-up)
     - soa_forward_ramp
     - met
     - 414.9 mV (at most 600) at ff_125C_1v62 order=2 temp=125.0; 4 values from 282.1 to 414.9
