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
     - 66.4629 deg (at least 50) at ss_rclow_n40C_1v62 temp=-40.0
   * - bias_startup (rx_ref and rx_bias)
     - bias_startup
     - met
     - 9.398882 us (at most 50) at ss_rclow_n40C_1v62 temp=-40.0; 2 values from 4.2192 to 9.3989
   * - amp_loop (rx_input, rx_amp and rx_slicer)
     - amp_phase_margin
     - met
     - 60.985 deg (at least 55) at ss_rclow_n40C_1v62 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 4.555258 us (at least 4) at ss_rclow_n40C_1v62 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 8.494321 % (at most 10) at ss_rclow_n40C_1v62 temp=-40.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 178.08 ns (at least 165, at most 335) at ss_rclow_n40C_1v62 temp=-40.0; 21 values from 178.08 to 178.35
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - missed
     - 178.08 ns (at least 200, at most 300) at ss_rclow_n40C_1v62 temp=-40.0; 21 values from 178.08 to 178.35, 21 outside
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 15.2 ns (at least 0, at most 60) at ss_rclow_n40C_1v62 temp=-40.0; 63 values from 15.2 to 26.45
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 37.59 ns (at least 20) at ss_rclow_n40C_1v62 temp=-40.0; 56 values from 37.59 to 202.95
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
     - 70.6 mV (at most 100) at ss_rclow_n40C_1v62 order=4 temp=-40.0; 4 values from 0 to 70.6
   * - stress (rx_afe at power-up)
     - soa_forward
     - met
     - 70.6 mV (at most 300) at ss_rclow_n40C_1v62 order=4 temp=-40.0; 4 values from 0 to 70.6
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
     - 74.2637 deg (at least 50) at ff_rchigh_125C_1v98 temp=125.0
   * - bias_startup (rx_ref and rx_bias)
     - bias_startup
     - met
     - 9.554238 us (at most 50) at ff_rchigh_125C_1v98 temp=125.0; 2 values from 8.2063 to 9.5542
   * - amp_loop (rx_input, rx_amp and rx_slicer)
     - amp_phase_margin
     - met
     - 78.7099 deg (at least 55) at ff_rchigh_125C_1v98 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 10.12233 us (at least 4) at ff_rchigh_125C_1v98 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 0.6363794 % (at most 10) at ff_rchigh_125C_1v98 temp=125.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 326.85 ns (at least 165, at most 335) at ff_rchigh_125C_1v98 temp=125.0; 39 values from 322.18 to 326.85
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - missed
     - 326.85 ns (at least 200, at most 300) at ff_rchigh_125C_1v98 temp=125.0; 39 values from 322.18 to 326.85, 39 outside
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 18.23 ns (at least 0, at most 60) at ff_rchigh_125C_1v98 temp=125.0; 61 values from 18.23 to 32.79
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 51.39 ns (at least 20) at ff_rchigh_125C_1v98 temp=125.0; 56 values from 51.39 to 199.15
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
     - 65.3 mV (at most 100) at ff_rchigh_125C_1v98 order=4 temp=125.0; 4 values from 0 to 65.3
   * - stress (rx_afe at power-up)
     - soa_forward
     - met
     - 55.3 mV (at most 300) at ff_rchigh_125C_1v98 order=4 temp=125.0; 4 values from 0 to 55.3
   * - stress (rx_afe at power-up)
     - soa_forward_ramp
     - met
     - 413.5 mV (at most 600) at ff_rchigh_125C_1v98 order=2 temp=125.0; 4 values from 191 to 413.5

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
     - 78.349 deg (at least 50) at ss_125C_1v62 temp=125.0
   * - bias_startup (rx_ref and rx_bias)
     - bias_startup
     - met
     - 9.523047 us (at most 50) at ss_125C_1v62 temp=125.0; 2 values from 7.7778 to 9.523
   * - amp_loop (rx_input, rx_amp and rx_slicer)
     - amp_phase_margin
     - met
     - 74.0694 deg (at least 55) at ss_125C_1v62 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 9.282351 us (at least 4) at ss_125C_1v62 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 1.327937 % (at most 10) at ss_125C_1v62 temp=125.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 321.05 ns (at least 165, at most 335) at ss_125C_1v62 temp=125.0; 23 values from 315.95 to 321.05
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - missed
     - 321.05 ns (at least 200, at most 300) at ss_125C_1v62 temp=125.0; 23 values from 315.95 to 321.05, 23 outside
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 38.39 ns (at least 0, at most 60) at ss_125C_1v62 temp=125.0; 62 values from 21.76 to 38.39
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 55.33 ns (at least 20) at ss_125C_1v62 temp=125.0; 56 values from 55.33 to 195.13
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
     - 54 mV (at most 100) at ss_125C_1v62 order=1 temp=125.0; 4 values from 0 to 54
   * - stress (rx_afe at power-up)
     - soa_forward
     - met
     - 41.9 mV (at most 300) at ss_125C_1v62 order=4 temp=125.0; 4 values from 0 to 41.9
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
     - 59.7231 deg (at least 50) at ff_n40C_1v98 temp=-40.0
   * - bias_startup (rx_ref and rx_bias)
     - bias_startup
     - met
     - 9.496868 us (at most 50) at ff_n40C_1v98 temp=-40.0; 2 values from 4.5084 to 9.4969
   * - amp_loop (rx_input, rx_amp and rx_slicer)
     - amp_phase_margin
     - met
     - 66.1181 deg (at least 55) at ff_n40C_1v98 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 4.884211 us (at least 4) at ff_n40C_1v98 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 7.727935 % (at most 10) at ff_n40C_1v98 temp=-40.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 176.3 ns (at least 165, at most 335) at ff_n40C_1v98 temp=-40.0; 20 values from 176.3 to 177.11
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - missed
     - 176.3 ns (at least 200, at most 300) at ff_n40C_1v98 temp=-40.0; 20 values from 176.3 to 177.11, 20 outside
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 5.22 ns (at least 0, at most 60) at ff_n40C_1v98 temp=-40.0; 63 values from 5.22 to 21.22
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 34.15 ns (at least 20) at ff_n40C_1v98 temp=-40.0; 56 values from 34.15 to 206.03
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
     - 77.9 mV (at most 100) at ff_n40C_1v98 order=4 temp=-40.0; 4 values from 0 to 77.9
   * - stress (rx_afe at power-up)
     - soa_forward
     - met
     - 76.9 mV (at most 300) at ff_n40C_1v98 order=4 temp=-40.0; 4 values from 0 to 76.9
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
     - 61.8476 deg (at least 50) at ss_n40C_1v98 temp=-40.0
   * - bias_startup (rx_ref and rx_bias)
     - bias_startup
     - met
     - 9.362765 us (at most 50) at ss_n40C_1v98 temp=-40.0; 2 values from 7.0943 to 9.3628
   * - amp_loop (rx_input, rx_amp and rx_slicer)
     - amp_phase_margin
     - met
     - 81.09672 deg (at least 55) at ss_n40C_1v98 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 7.977003 us (at least 4) at ss_n40C_1v98 temp=-40.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 3.802456 % (at most 10) at ss_n40C_1v98 temp=-40.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 289.95 ns (at least 165, at most 335) at ss_n40C_1v98 temp=-40.0; 19 values from 288.45 to 289.95
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - met
     - 289.95 ns (at least 200, at most 300) at ss_n40C_1v98 temp=-40.0; 19 values from 288.45 to 289.95
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 5.12 ns (at least 0, at most 60) at ss_n40C_1v98 temp=-40.0; 64 values from 5.12 to 27.49
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 85.21 ns (at least 20) at ss_n40C_1v98 temp=-40.0; 56 values from 85.21 to 165.12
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
     - 61.1 mV (at most 100) at ss_n40C_1v98 order=4 temp=-40.0; 4 values from 0 to 61.1
   * - stress (rx_afe at power-up)
     - soa_forward
     - met
     - 53.1 mV (at most 300) at ss_n40C_1v98 order=4 temp=-40.0; 4 values from 0 to 53.1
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
     - 76.8093 deg (at least 50) at ff_125C_1v62 temp=125.0
   * - bias_startup (rx_ref and rx_bias)
     - bias_startup
     - met
     - 9.565312 us (at most 50) at ff_125C_1v62 temp=125.0; 2 values from 4.9089 to 9.5653
   * - amp_loop (rx_input, rx_amp and rx_slicer)
     - amp_phase_margin
     - met
     - 62.4773 deg (at least 55) at ff_125C_1v62 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_tau
     - met
     - 5.212024 us (at least 4) at ff_125C_1v62 temp=125.0
   * - coupling (rx_input and rx_amp)
     - coupling_droop
     - met
     - 8.171253 % (at most 10) at ff_125C_1v62 temp=125.0
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay
     - met
     - 193.81 ns (at least 165, at most 335) at ff_125C_1v62 temp=125.0; 24 values from 193.81 to 194.1
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_delay_stretch
     - missed
     - 193.81 ns (at least 200, at most 300) at ff_125C_1v62 temp=125.0; 24 values from 193.81 to 194.1, 24 outside
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - cable_rxd_delay
     - met
     - 18.54 ns (at least 0, at most 60) at ff_125C_1v62 temp=125.0; 61 values from 18.54 to 29.66
   * - timing (rx_afe: slicer, rx_edge and rx_timer)
     - sample_guard
     - met
     - 46.37 ns (at least 20) at ff_125C_1v62 temp=125.0; 56 values from 46.37 to 191.43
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
     - 60.4 mV (at most 100) at ff_125C_1v62 order=4 temp=125.0; 4 values from 0 to 60.4
   * - stress (rx_afe at power-up)
     - soa_forward
     - met
     - 53.4 mV (at most 300) at ff_125C_1v62 order=4 temp=125.0; 4 values from 0 to 53.4
   * - stress (rx_afe at power-up)
     - soa_forward_ramp
     - met
     - 414.9 mV (at most 600) at ff_125C_1v62 order=2 temp=125.0; 4 values from 282.1 to 414.9
