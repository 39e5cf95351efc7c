# funrx

funrx is the configuration-data receiver of a single-cable intravascular ultrasound probe ASIC, in SKY130 on 1.8 V devices. The system end of a 2 m, 42 AWG cable holds the line at 3 V and raises it by 200 to 500 mVpp for each bit. Every bit starts with a rising edge and lasts 500 ns (2 Mb/s), and the line stays high for 125 ns in a '0' and 375 ns in a '1'. funrx recovers the bits and a sampling clock from this modulation, shifts a framed 64-bit word into its configuration register, and in test mode checks a PRBS-5 sequence. It works from 1.62 to 1.98 V and from -40 to 125 °C.

The clock is recovered by a ratiometric timer. Each rising edge of the recovered data resets a MIM capacitor Ct to VDD, and a copy of the bias current VDD/(2 Rb) discharges it. A comparator raises the sampling clock when the ramp crosses VDD/2, so the sampling delay is Rb·Ct and holds no VDD. It lands near 240 ns after the data edge, where a '0' is already low and a '1' is still high.

A second sampling mode, selected by the pin track, places the sampling edge at half the bit period instead. In it a delay-locked loop (rx_lock, with a second ramp in rx_timer) scales the timer's current until a replica of the sampling delay, started at each sampling edge, ends at the next data edge. It follows bit periods of 400 to 600 ns and the kit's whole RC spread. Every row of the specification is judged with track low.

```
             Cc     Rin                Rf || Cf
  cable ----||----/\/\/--+-------------/\/\/-----+
                         |                       |
                         +--(-) rx_amp --------- +-- aout --(-) rx_slicer -- rxd --+-- rx_edge -- rx_timer -- rxc, line_idle
                  vref --(+)                       vref ----(+)                     |                            |
                                                                                    +------> rx_logic <----------+
                                                                                              cfg[63:0], valid, pass, err[3:0]
  rx_ref: vref = VDD/2        rx_bias_ota + rx_bias: Ib = VDD/(2 Rb), mirrored to amplifier, slicer and timer
```

## Results

The table below comes from the CI run of commit d731ad5: one `signoff run` of signoff/funrx.toml, signoff/core.toml and signoff/frontend.toml each, in a fresh clone with an empty HOME on a machine with 8 cores. The run passed. funrx ended in SIGNOFF OPEN: 55 of its 58 spec items were met, its three planted faults were caught, and the three items that failed, lock_bits, lock_delay and lock_frame_errors at ff, 1.98 V, 125 °C, are in signoff/pending. core ended in SIGNOFF PASS, and frontend in SIGNOFF OPEN with only its undrawn cells pending. pytest passed its 272 tests. The run took 77 minutes of wall time and 606 CPU-minutes of user time, against about 30 minutes and 200 CPU-minutes (ci-time in signoff/pending). Its values.csv holds every figure of the CI run of commit e50fa3a unchanged, row for row, and adds ramp_b_stage_mismatch. The commits after d731ad5 change only README.md, doc/datasheet.md and doc/design_notes.rst.

python/results_table.py wrote the table from the funrx run's spec folder. In that run, rx_amp and rx_slicer are simulated from their layout, extracted by Magic with capacitance only, in every bench that holds them, and every other cell is simulated from its schematic with estimated wire loads. The Netlist column says which. In decode, testmode and startup the synthesised logic runs at gate level in Icarus inside the same ngspice run. The model rows come from the real-number model in model/, whose parameters come from block runs at the same corner, and the flow rows from the routed layout of the stock OpenROAD flow.

| Row | Limit | tt | ss, 1.62 V | ff, 1.98 V | Netlist |
| --- | --- | --- | --- | --- | --- |
| decode_errors | at most 0 | 0 |  |  | core extracted, the rest schematic |
| testmode_errors | at most 0 | 0 | 0 | 0 | core extracted, the rest schematic |
| testmode_pass | at least 1 | 1 | 1 | 1 | core extracted, the rest schematic |
| sample_delay | 165 to 335 ns | 231 to 231.8 at -40 °C / 253.3 to 254.4 at 125 °C | 296.1 to 297.2 at -40 °C / 319.4 to 320.9 at 125 °C | 177 to 177.6 at -40 °C / 194.6 to 195.6 at 125 °C | core extracted, the rest schematic |
| sample_delay_stretch (stretch) | 200 to 300 ns | 231 to 231.8 at -40 °C / 253.3 to 254.4 at 125 °C | 296.1 to 297.2 at -40 °C / 319.4 to 320.9 at 125 °C | 177 to 177.6 at -40 °C / 194.6 to 195.6 at 125 °C | core extracted, the rest schematic |
| amp_phase_margin | at least 55 deg | 70.09 at -40 °C / 67.42 at 125 °C | 74.32 at -40 °C / 71.62 at 125 °C | 63.63 at -40 °C / 62.01 at 125 °C | core extracted, the rest schematic |
| bias_phase_margin | at least 50 deg | 65.59 at -40 °C / 74.05 at 125 °C | 68.49 at -40 °C / 76.09 at 125 °C | 62.77 at -40 °C / 72.06 at 125 °C | schematic |
| startup_first_bit | at least 1 | 1 | 1 | 1 | core extracted, the rest schematic |
| bias_startup | at most 50 us | 5.987 to 9.416 at -40 °C / 6.522 to 9.627 at 125 °C | 7.596 to 9.116 at -40 °C / 8.25 to 9.633 at 125 °C | 4.541 to 9.496 at -40 °C / 4.942 to 9.609 at 125 °C | schematic |
| offset | -20 to 20 mV | -7.118 to 6.205 (mean ± 3 sigma) |  |  | core extracted, the rest schematic |
| hysteresis | at most 8 mV | 4.039 to 6.482 (30 samples) |  |  | core extracted, the rest schematic |
| supply_current | at most 600 uA | 157.8 |  |  | core extracted, the rest schematic |
| model_delay | -15 to 15 ns | 11.7 | -10.12 | -10.49 | model against transistors, core extracted, the rest schematic |
| model_ber (stretch) | at most 0.0001 | 0 | 0 | 0 | model |
| model_ber_bits (stretch) | at least 100000 | 1e+05 | 1e+05 | 1e+05 | model |
| logic_bench | at most 0 | 0 |  |  | model with the RTL, and the synthesised netlist, in Icarus |
| logic_reset | at most 0 | 0 |  |  | model with the RTL, and the synthesised netlist, in Icarus |
| flow_violations | at most 0 | 0 |  |  | routed layout of the stock flow |
| flow_setup_slack | at least 0 ns | 17.79 |  |  | routed layout of the stock flow |
| flow_hold_slack | at least 0 ns | 0.2068 |  |  | routed layout of the stock flow |
| flow_derate | at least 5 % | 5 |  |  | routed layout of the stock flow |
| coupling_tau | at least 4 us | 6.231 at -40 °C / 6.732 at 125 °C | 7.849 at -40 °C / 8.98 at 125 °C | 4.866 at -40 °C / 5.273 at 125 °C | core extracted, the rest schematic |
| coupling_droop | at most 10 % | 6.273 at -40 °C / 6.065 at 125 °C | 4.401 at -40 °C / 2.385 at 125 °C | 7.909 at -40 °C / 7.518 at 125 °C | core extracted, the rest schematic |
| cable_rxd_delay | 0 to 60 ns | 5.56 to 37.56 at -40 °C / 20.64 to 43.7 at 125 °C | 20.14 to 47.04 at -40 °C / 23.32 to 53.66 at 125 °C | 6.14 to 30.37 at -40 °C / 17.66 to 35.53 at 125 °C | core extracted, the rest schematic |
| sample_guard | at least 20 ns | 73.31 to 161.2 at -40 °C / 86.28 to 144.3 at 125 °C | 70.46 to 179.3 at -40 °C / 45.98 to 203.7 at 125 °C | 28.73 to 211 at -40 °C / 40 to 196.7 at 125 °C | core extracted, the rest schematic |
| timer_sample_delay | 165 to 335 ns | 229 to 235.1 (30 samples) at -40 °C / 251.7 to 257.7 (30 samples) at 125 °C | 293.4 to 301.4 (30 samples) at -40 °C / 316.9 to 325.3 (30 samples) at 125 °C | 175.7 to 179.9 (30 samples) at -40 °C / 193.7 to 197.9 (30 samples) at 125 °C | schematic |
| timer_sample_sigma | at most 0.008 | 0.005338 (sigma/mean) at -40 °C / 0.004539 (sigma/mean) at 125 °C | 0.005536 (sigma/mean) at -40 °C / 0.005094 (sigma/mean) at 125 °C | 0.004704 (sigma/mean) at -40 °C / 0.004125 (sigma/mean) at 125 °C | schematic |
| idle_delay | 750 to 2500 ns | 1468 to 1531 (30 samples) at -40 °C / 1413 to 1477 (30 samples) at 125 °C | 2163 to 2275 (30 samples) at -40 °C / 1971 to 2059 (30 samples) at 125 °C | 989 to 1026 (30 samples) at -40 °C / 1045 to 1108 (30 samples) at 125 °C | schematic |
| idle_during_bits | at most 0 | 0 (30 samples) at -40 °C / 0 (30 samples) at 125 °C | 0 (30 samples) at -40 °C / 0 (30 samples) at 125 °C | 0 (30 samples) at -40 °C / 0 (30 samples) at 125 °C | schematic |
| idle_frame_errors | at most 0 | 0 |  |  | core extracted, the rest schematic |
| idle_frame_valid_early | at most 0 | 0 |  |  | core extracted, the rest schematic |
| idle_frame_errors_ends | at most 0 | 0 at -40 °C / 0 at 125 °C | 0 at -40 °C / 0 at 125 °C | 0 at -40 °C / 0 at 125 °C | core extracted, the rest schematic |
| idle_frame_valid_early_ends | at most 0 | 0 at -40 °C / 0 at 125 °C | 0 at -40 °C / 0 at 125 °C | 0 at -40 °C / 0 at 125 °C | core extracted, the rest schematic |
| hysteresis_static | 0 to 8 mV | 0.01559 |  |  | schematic |
| startup_en_first_bit | at least 1 | 1 | 1 | 1 | core extracted, the rest schematic |
| soa_overvoltage | at most 100 mV | 0.1 to 59.4 at -40 °C / 0 to 46.3 at 125 °C | 1.2 to 72.4 at -40 °C / 0 to 48.7 at 125 °C | 0 to 59.8 at -40 °C / 0.1 to 62.9 at 125 °C | core extracted, the rest schematic |
| soa_forward | at most 300 mV | 0.1 to 85.3 at -40 °C / 0 to 71.5 at 125 °C | 1.3 to 72.4 at -40 °C / 0 to 51 at 125 °C | 0 to 109.1 at -40 °C / 0 to 93.8 at 125 °C | core extracted, the rest schematic |
| soa_forward_ramp | at most 600 mV | 404.6 to 500.8 at -40 °C / 256.3 to 433.2 at 125 °C | 450.8 to 519.3 at -40 °C / 308.1 to 450 at 125 °C | 325.4 to 481.8 at -40 °C / 199.5 to 414.9 at 125 °C | core extracted, the rest schematic |
| lock_bits | at most 24 | no figure | | | |
| lock_delay | 240 to 260 ns | no figure | | | |
| lock_frame_errors | at most 0 | no figure | | | |
| sample_delay_stretch_track | 200 to 300 ns | no figure | | | |
| testmode_track_errors | at most 0 | 0 | 0 | 0 | core extracted, the rest schematic |
| testmode_track_pass | at least 1 | 1 | 1 | 1 | core extracted, the rest schematic |
| mode_change_errors | at most 0 | 0 |  |  | core extracted, the rest schematic |
| mode_change_pass | at least 1 | 1 |  |  | core extracted, the rest schematic |
| mode_change_stray_rxc | at most 0 | 0 |  |  | core extracted, the rest schematic |
| mode_change_double_rxc | at most 0 | 0 |  |  | core extracted, the rest schematic |
| lock_block_delay | 240 to 260 ns | 250.7 to 250.7 at -40 °C / 251 to 251 at 125 °C | 251.4 to 251.6 at -40 °C / 251.5 to 251.5 at 125 °C | 250.2 to 250.3 at -40 °C / 250.2 to 250.2 at 125 °C | schematic |
| lock_gain | 0.15 to 0.6 | 0.3052 to 0.3083 at -40 °C / 0.3418 to 0.3537 at 125 °C | 0.2093 to 0.2129 at -40 °C / 0.2411 to 0.2457 at 125 °C | 0.3994 to 0.4092 at -40 °C / 0.4927 to 0.5153 at 125 °C | schematic |
| lock_period | 0.95 to 1.05 | 1.002 to 1.004 | 1.006 to 1.011 | 1 to 1.002 | schematic |
| ramp_b_stage_mismatch | -10 to 10 ns | 0.396 to 1.172 at -40 °C / 0.417 to 1.21 at 125 °C | 1.093 to 1.932 at -40 °C / 0.363 to 1.729 at 125 °C | 0.166 to 0.845 at -40 °C / -0.299 to 0.624 at 125 °C | schematic |
| rtl_logic_failures | at most 0 | 0 |  |  | RTL in Icarus |
| rtl_logic_checks | at least 16 | 21 |  |  | RTL in Icarus |
| testmode_errors_ss_125C | at most 0 |  | 0 |  | core extracted, the rest schematic |
| testmode_pass_ss_125C | at least 1 |  | 1 |  | core extracted, the rest schematic |
| testmode_errors_ff_n40C | at most 0 |  |  | 0 | core extracted, the rest schematic |
| testmode_pass_ff_n40C | at least 1 |  |  | 1 | core extracted, the rest schematic |
| startup_first_bit_ss_125C | at least 1 |  | 1 |  | core extracted, the rest schematic |
| startup_en_first_bit_ss_125C | at least 1 |  | 1 |  | core extracted, the rest schematic |
| model_lock_bits | -2 to 2 | 1 | -1 | -1 | core extracted, the rest schematic |
| model_lock_delay | -5 to 5 ns | -3.844 | -3.44 | 3.428 | core extracted, the rest schematic |

lock_bits, lock_delay, lock_frame_errors and sample_delay_stretch_track hold no figure, because one of their six runs (ff, 1.98 V, 125 °C) gave none; the section on the period-locked mode gives the other five.

Where a cell holds two figures, they are at -40 °C and at 125 °C. A range gives the least and the greatest figure of the run, over the bits, the samples or the four ramp orders of the stress bench. The locked testmode and startup rows run at each corner's own temperature, and the rows ending in _ss_125C and _ff_n40C run the whole receiver at the other end. bias_startup gives the settling time from en rising and from the start of the 10 us supply ramp. sample_delay_stretch is a stretch row and gates nothing: the RC spread of the PDK alone is wider than its window, so it stays unmet at ss and ff. model_ber and model_ber_bits are stretch rows too, and are met. hysteresis_static is rx_slicer's width on a 0.02 mV/us ramp, recorded beside the offset bench's hysteresis, which also holds the slicer's delay on its triangle.

The supply current at tt was 157.0 uA in the CI run of commit ab9ac1b, before ramp B and rx_lock, 157.2 uA in that of b861b56 with track low, and is 157.8 uA in that of d731ad5, with the line idle detector. In the earlier run, 153.6 uA was the analog front end, from ngspice's supply current over the frame in the co-simulated run, and 3.4 uA is the logic, from a run of the synthesised netlist on the PDK's transistor-level cells driven by the same run's own rxc, rxd_late and control waveforms over its busiest 10 us.

### Sampling clock

The figures of this section and of the sections on the model and on the drawn core come from the CI run of commit ab9ac1b, before ramp B, rx_lock and the line idle detector were added, except where a run is named. The table above and the next two sections hold those of d731ad5.

The timer bench (rx_edge and rx_timer with the reference and bias, rxd from a kit buffer) runs 30 mismatch samples at every corner and both temperature ends. Each sample's figure below is the mean delay of its four bits, and timer_sample_delay holds every bit of every sample.

| Corner | Temperature | Mean | Sigma | Sigma/mean | Least and greatest sample | Mean ± 3 sigma |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 1.8 V | -40 °C | 231.7 ns | 1.30 ns | 0.56% | 229.4 to 234.1 ns | 227.8 to 235.6 ns |
| tt, 1.8 V | 125 °C | 254.4 ns | 1.28 ns | 0.50% | 251.8 to 256.8 ns | 250.5 to 258.2 ns |
| ss, 1.62 V | -40 °C | 296.9 ns | 1.68 ns | 0.57% | 293.9 to 300.2 ns | 291.8 to 302.0 ns |
| ss, 1.62 V | 125 °C | 320.7 ns | 1.77 ns | 0.55% | 317.2 to 324.2 ns | 315.4 to 326.0 ns |
| ff, 1.98 V | -40 °C | 177.6 ns | 0.91 ns | 0.51% | 175.9 to 179.3 ns | 174.9 to 180.3 ns |
| ff, 1.98 V | 125 °C | 195.3 ns | 0.87 ns | 0.45% | 193.6 to 197.0 ns | 192.7 to 197.9 ns |

The timer's sigma is 0.45 to 0.57% of the delay, against the 0.8% of the timing budget. Its 3-sigma ends lie 9.0 ns inside 335 ns (ss, 125 °C) and 9.9 ns inside 165 ns (ff, -40 °C). At the crossed RC ends, `make crossed` reads 318.7 ns mean and 1.53 ns sigma (ff transistors with res and cap high, 1.98 V, 125 °C) and 185.5 ns mean and 0.94 ns sigma (ss transistors with res and cap low, 1.62 V, -40 °C), from 30 samples each (doc/crossed_corners.rst).

The timing bench sends 32 '0' bits, 32 mixed bits, 32 '1' bits and 32 '0' bits through the cable at 200 mVpp. Over the locked corners and both temperature ends it reads a sampling delay of 177.1 ns (ff, -40 °C) to 320.9 ns (ss, 125 °C), and from the probe-end edge of the cable the sampling edge lies 183.7 to 374.3 ns into the bit. The guard from each sampling edge to the nearest falling edge of rxd_late, the logic's own input, is at least 28.7 ns (ff, -40 °C, on a '0'). To rxd it is at least 33.5 ns there and 35.6 ns at ss, 125 °C, at the end of the run of '1' bits.

### Frame after an idle line

The idle_frame bench runs rx_top through the cable at 200 mVpp: twelve '0' bits, which arm the framing, 20 us of idle line, a frame of 32 '0' bits, a start bit and 64 data bits, and one more '0' bit. Over the gap the coupling network settles at the line's low level, so the first '0' bits after it are read as '1' (one at tt, two at ff, 1.98 V, -40 °C). rx_timer raises line_idle once the line has carried no rising edge for 989 to 2275 ns over the corners, both temperature ends and 30 mismatch samples (idle_delay), and line_idle holds the framing idle, so those bits only restart the count of eight '0' bits. In the CI run of commit d731ad5 the frame is taken with no wrong bit, and valid does not rise before its last bit, at tt and at both temperature ends of every corner. Before line_idle the same bench read 15 wrong register bits at tt and 14 at ff, -40 °C, with valid raised 38 bits early (`signoff sim` on commit edf7441). Single `signoff sim` runs on a copy of commit bc34290, with the gap cut to three idle bit periods at ss, 1.62 V, -40 °C, two at tt and one at ff, 1.98 V, -40 °C, where line_idle may not rise before the frame, also read no wrong bit and no early valid. Their decks are not committed.

### Period-locked mode

With track high, a delay-locked loop sets the timer's discharge current so that the sampling edge lands at half the bit period. Ramp B in rx_timer, a copy of the timer's ramp reset by a copy of rx_edge's one-shot on each rxc edge, trips two sampling delays after the data edge. rx_lock's phase-frequency detector compares that trip with the next rxd edge, its charge pump moves the loop capacitor, and a degenerated transconductor adds to or takes from the timer's current. The loop capacitor is held at vref, the ratiometric point, while track or en is low, while the bias starts and after an idle timeout of about 4.6 to 5.6 sampling delays, so every frame starts from the ratiometric delay. With track low the transconductor carries no current.

lock_block (rx_edge, rx_timer and rx_lock with the reference and bias, rxd from a kit buffer) in the CI run of commit d731ad5 (schematic):

| Corner | Temperature | Locked delay at 500 ns | K, step to 450 ns and back | Delay over T/2 at 400 and 600 ns |
| --- | --- | --- | --- | --- |
| tt, 1.8 V | -40 °C | 250.7 ns | 0.305, 0.308 | 1.004 and 1.002 (27 °C) |
| tt, 1.8 V | 125 °C | 251.0 ns | 0.354, 0.342 | |
| ss, 1.62 V | -40 °C | 251.4 to 251.6 ns | 0.213, 0.209 | 1.008 to 1.011 and 1.006 (-40 °C) |
| ss, 1.62 V | 125 °C | 251.5 ns | 0.246, 0.241 | |
| ff, 1.98 V | -40 °C | 250.3 ns | 0.409, 0.399 | 1.002 and 1.000 (125 °C) |
| ff, 1.98 V | 125 °C | 250.2 ns | 0.515, 0.493 | |

The loop sets ramp A's delay plus ramp B's to the bit period, so half of any difference between the two ramps moves the locked delay. The ramp_b bench (rx_edge and rx_timer with the reference and bias, rxd from a kit buffer, track high) reads ramp B's delay from rxc to trip_b less ramp A's from rxd to rxc at -0.30 to 1.93 ns on every bit, over the corners and both temperature ends (ramp_b_stage_mismatch, whose limit is 10 ns either side, in the CI run of commit d731ad5, schematic).

The lock bench runs rx_afe through the cable at 200 mVpp with track high: en raised after the supplies, a frame, 20 us of idle line and a second frame. lock_bits counts rxd edges from the first of each frame to the first bit from which every delay stays within 250 ± 10 ns, and the delay is judged on every bit from the 25th edge of each frame. In the same CI run:

| Corner | Temperature | lock_bits after en, after the gap | Delay from the 25th edge | Second frame's bits wrong | Supply current of rx_afe |
| --- | --- | --- | --- | --- | --- |
| tt, 1.8 V | -40 °C | 2, 1 | 250.4 to 250.9 ns | 0 | 207.9 uA |
| tt, 1.8 V | 125 °C | 1, 1 | 250.3 to 251.5 ns | 0 | 198.7 uA |
| ss, 1.62 V | -40 °C | 11, 10 | 251.3 to 251.8 ns | 0 | 174.2 uA |
| ss, 1.62 V | 125 °C | 9, 8 | 251.2 to 252.0 ns | 0 | 164.9 uA |
| ff, 1.98 V | -40 °C | 7, 5 | 250.2 to 250.7 ns | 0 | 253.3 uA |
| ff, 1.98 V | 125 °C | no lock after en (86.7 ns at the last bit) | no figure | no figure | 253.2 uA |

At ff, 1.98 V, 125 °C the loop runs to its largest current after en and holds the sampling edge at 87 ns. In the CI run of b861b56 the second frame, which starts from the timeout's preset, locked there at 250 to 251 ns, and in that of d731ad5 the bench's post stopped at the first frame, so it gives no figure for the second. While 2·τ < T the detector can pair each rxd edge with the trip_b of the same bit, an up state that sustains itself, and the arming does not yet exclude it (design notes). lock_bits, lock_delay and lock_frame_errors are in signoff/pending for it. The supply current in the track mode is that of rx_afe alone over the locked part of the second frame; in the ratiometric mode the whole receiver draws 157.8 uA at tt (supply_current).

With track high from the start, the tester's run passes at every corner (testmode_track_errors 0, testmode_track_pass 1). With track raised at 24.1 us and lowered at 36.3 us, inside PRBS bits, it passes at tt with no rxc edge that no rxd edge explains and no rxd edge with two rxc edges. model_lock compares the model with rx_afe on transistors on a frame from a settled front end: the lock bits differ by 1, -1 and -1 and the locked delays by at most -3.8, -3.4 and +3.4 ns at tt, ss and ff. The stretch window of 200 to 300 ns, which the ratiometric mode misses at ss and ff, is met by every locked bit of the lock bench where it locked (sample_delay_stretch_track, a stretch row).

Sampling delay of every rxd edge of the frame after en and of the frame after the 20 us gap, track high, at the two RC ends (lock bench, schematic with the core extracted, CI run of commit d731ad5; python/datasheet.py drew it):

![Lock at the RC ends](doc/datasheet_lock.png)

python/datasheet.py rewrote doc/datasheet.md from the same run. Its table of both modes gives no locked figure at ff, 1.98 V, 125 °C.

### Model, logic and flow

The real-number model (model/rx_model.sv) runs the chain on a 1 ns step: the cable as a dead time and one pole, the coupling as the probe voltage less its running mean over Rin·Cc, the amplifier as one pole with a slew limit and the rails, the slicer with its two trip points and delays, the one-shot, and the timer as Rb·Ct/k plus its fixed delays. python/model_params.py takes every parameter from block runs of the cells at the corner (benches/model_*.sp), never from the timing bench. model_delay then runs the model in Icarus on the timing bench's pattern, with its rxd and rxc driving the RTL, and the timing deck on transistors, and compares the delay from the source edge and from the rxd edge to the rxc edge on every bit. The largest difference is +10.8 ns at tt, on the opening bit, and -10.0 ns at ss and ff, at the end of the run of '1' bits. In the CI run of commit d731ad5 it is +11.7 ns at tt, -10.1 ns at ss and -10.5 ns at ff. The rxd-to-rxc delays alone agree within 0.65 ns, so the rest lies in the path from the cable to rxd (doc/design_notes.rst).

model_ber sends 1e5 bits of PRBS-15 at 100 mVpp through the model at each corner, once with the input-referred offset at +20 mV and once at -20 mV, the largest 3-sigma offset that the offset row lets through. The input-referred noise, 582 uV rms at tt, 498 uV at ss and 683 uV at ff, is estimated from .noise of the front end at the corner, integrated from 20 kHz to 500 MHz, and applied as a seeded Gaussian at every step. No record has an error. `make model-ber` runs 1e6 bits at every corner and temperature end and an amplitude sweep at tt. Its last record (doc/model_ber.rst) was made on commit 1df8b2d, before the timer and bias changes of this commit.

The logic bench (tests/logic/tb_model_logic.sv) drives the RTL from the model with the tt parameters. Its 37 checks cover frames at 500 and 200 mVpp, test runs, and every logic case of the design review: stray edges after a frame at +20, -20 and -5 mV of offset with an en cycle, false '1' bits in the preamble and the idle line, a corrupted opening run, a test run followed by a frame, valid kept through en low, a frame after twelve '0' bits and 20 us of idle line, and the period-locked mode. The RTL testbench (tests/logic/tb_rx_logic.sv, 21 checks) adds false '1' bits after an idle line and a frame cut short by one. The reset test (tests/logic/tb_reset.sv) runs 64 copies of the synthesised netlist in Icarus with the PDK's cell models, with rxc low, high, rising or falling through reset and every state of line_idle, en, tm and rxd, and finds no unknown output.

The stock OpenROAD flow (python/flow_bench.py, flow/rx_logic.sdc) places and routes rx_logic on sky130hd with rxc at 500 ns and rxd stable 20 ns either side of each rxc edge. line_idle is timed as an input that falls at least 165 ns ahead of an rxc edge. In the CI run of commit d731ad5 it ends with no routing, DRC, antenna, slew, capacitance or fanout violation, and a worst setup slack of 17.79 ns (slow corner) and a worst hold slack of 0.207 ns (fast corner), with a 5% derate. The fanout count holds no information, because neither the Liberty nor the constraints set a fanout limit.

The CI run of commit d731ad5 caught all three planted faults of funrx. A wrong tap of the test-mode checker's generator (tests/faults/prbs_tap_wrong.patch) fails rtl_logic_failures, with 3 of the RTL testbench's 21 checks failed. rx_timer's discharge mirror drawn at a ratio of 2 (tests/faults/timer_mirror_ratio.patch) makes ramp A run about twice as fast as ramp B, and ramp_b_stage_mismatch reads 82.9 to 151.2 ns. Ramp B with one of its two Ct units (tests/faults/ramp_b_half_units.patch) fails the same row at -134.7 to -72.4 ns. Each fault names a short row that catches it, so the faults stage took 64 s, against 1383 s in the CI run of commit e50fa3a, where the same faults failed logic_bench, timer_sample_delay (93.2 to 172.8 ns) and lock_block_delay (316.0 to 319.2 ns). The mirror fault also moves a figure of the model: `signoff sim signoff/funrx.toml model_delay --corner tt` on a copy with the patch reads the model's timer_discharge_s at 107.8 ns, against 216.0 ns in the CI run (the copy was made of commit bf4c4b8, whose circuits are those of ab9ac1b). doc/datasheet.md gives the same results as a user guide, with the main curves.

### Drawn core

rx_amp and rx_slicer are drawn by layout/rx_amp.py and layout/rx_slicer.py on the device primitives of layout/devices.py. Every matched pair (the input pairs, the loads, and the slicer's cross-coupled loads, gain stage and its mirror) is two mirrored strips with dummies at both ends, [dummy A A B B dummy] over [dummy B B A A dummy], so both sides have the same sa, sb and drain area and one centroid. Every port ends on metal at the cell's edge, with the inputs symmetric about the pair, and the slicer's output stage has its own ring and well. The amplifier holds its Miller capacitor and nulling resistor, whose strap meets the plate at any size. signoff/core.toml judges each cell alone: zero DRC errors in KLayout and Magic, an LVS match in netgen, and the rows below with the cell extracted. The schematic figures come from `signoff sim signoff/core.toml amp_loop offset --schematic` on commit bf4c4b8, whose circuits and layout are those of ab9ac1b.

| Row | Limit | Corner | Extracted | Schematic |
| --- | --- | --- | --- | --- |
| amp_phase_margin | at least 55° | tt, -40 / 125 °C | 70.1 / 67.4 | 74.0 / 71.2 |
| | | ss, -40 / 125 °C | 74.3 / 71.6 | 78.2 / 75.5 |
| | | ff, -40 / 125 °C | 63.6 / 62.0 | 67.2 / 65.5 |
| hysteresis | at most 8 mV | tt, 30 samples | 3.82 to 6.06 | 2.33 to 5.88 |

Magic's extraction carries no sa or sb, so benches/lod_pairs.sp stands in for the diffusion-edge stress: it simulates every finger of each matched pair with its drawn sa, sb and junctions at the pair's operating point and prints the pair's systematic offset, input-referred. All seven pairs read 0 mV to within 2e-9 mV at tt (rows lod_amp_in to lod_slicer_mirror, at most 0.3 mV). Fed the first core's geometry, in which the A fingers of each ABBA strip sat at its ends, the same bench read 3.43 mV for rx_amp's input pair.

The core run caught its three planted faults. A via left out of the device module (tests/faults/strap_via_missing.patch) fails LVS. rx_amp's Miller capacitor at half its length in schematic and layout (tests/faults/miller_cap_halved.patch) passes DRC and LVS and fails amp_phase_margin, at 42.2 / 42.2° (tt), 48.4 / 47.8° (ss) and 35.2 / 36.0° (ff) at -40 / 125 °C, extracted. One dummy of rx_amp's input pair left out (tests/faults/pair_dummy_missing.patch) passes LVS and moves lod_amp_in to -0.96 mV.

| Cell | Area | Size |
| --- | --- | --- |
| rx_amp | 1978 um² | 50.8 x 39.0 um |
| rx_slicer | 1464 um² | 43.3 x 33.8 um |

![rx_amp](doc/rx_amp.png)

![rx_slicer](doc/rx_slicer.png)

## Set-up and use

On a fresh machine two commands do all the set-up. Each installs the Python packages it needs first (numpy, scipy, gdstk, matplotlib and pytest) and checks for the tools.

| Command | What it does |
| --- | --- |
| `make sim` | Synthesises the logic and runs the whole receiver on transistors in ngspice: a 64-bit frame through the cable model. `CORNER` (tt, ss or ff, default tt), `VDD` and `T` select the corner. |
| `make test` | Runs the tests (pytest) and `signoff run` on each configuration in signoff/, the tests and the short configurations beside signoff/funrx.toml, then prints their logs and signoff/pending. |

On 8 cores `make test` takes well over an hour. The CI run of commit d731ad5 took 77 minutes, with 606 CPU-minutes of user time and 2 of system time, of which the spec stage of funrx took 76 minutes and its faults stage 64 s. The CI run of commit e50fa3a, whose benches differ only by ramp_b and the faults' rows, took 161 min 42 s and 1151 CPU-minutes, and the CI run after it, on the same benches, was stopped at 120 minutes. Much of that difference is the load of the machine: testmode at tt took 1488 s in the run of e50fa3a and 788 s in that of d731ad5, with the same deck and the same result. The run of commit b861b56 took 65 min 19 s and 445 CPU-minutes, and that of ab9ac1b, before the period-locked mode, 20 min 4 s and 130 CPU-minutes. Ramp B and rx_lock add about 280 transistors that ngspice evaluates at every time step of every front-end bench, also with track low, and the new benches (lock, lock_block, model_lock, idle_frame and test mode with track high) add their own runs. Looser ngspice settings were tried and not kept (doc/design_notes.rst). The line idle detector adds little: run side by side on the same machine, testmode at tt took 739 s on commit fea37aa, before it, and 782 s on e50fa3a.

Other targets:

| Command | What it does |
| --- | --- |
| `make testmode AMP=0.2` | The tester's run: tm high, 32 '0' bits and 62 bits of PRBS-5 at AMP volts peak to peak, then pass and the error count. |
| `make tables` | ngspice sweeps of nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt (gm/ID, gm/gds and ft against VGS and L) and an inverter delay table, into build/tables. |
| `make sizes` | Sizes every device of the leaves from the tables and the targets in sizing/, and prints each W and L with its target. |
| `make logic` | Yosys synthesis of rtl/ onto sky130_fd_sc_hd. It writes the gate-level netlist, compiles it with the PDK's cell models into build/logic/rx_logic_cosim.vvp for the co-simulated benches, and writes it as SPICE (build/logic/rx_logic.spice) for the logic-current run. |
| `make cases` | Writes the PWL sources of the benches into tests/cases. |
| `make layout` | Draws rx_amp and rx_slicer with gdstk into build/layout, with the fingers of every matched pair and their sa and sb for the diffusion-edge bench, and writes doc/rx_amp.png and doc/rx_slicer.png. |
| `make ext` | Extracts the drawn core with Magic into build/extracted and reruns test mode at tt with it. |
| `make crossed` | Runs each block's shortest bench at six crossed corners and the timer bench with 30 mismatch samples at the two crossed RC ends, outside CI, and writes its table into doc/crossed_corners_table.rst. |
| `make lock-spread` | Runs lock_block with 30 mismatch samples at the two RC ends in the period-locked mode, outside CI, and writes doc/lock_spread.rst. It takes about 5 CPU-minutes a sample. |
| `make flow` | Runs the PDK's stock OpenROAD flow on rx_logic (sky130hd) into build/flow and prints its violations, slacks at the slow and fast Liberty corners and area. |
| `make model-ber` | Long bit-error records of the real-number model: 1e6 bits at 100 mVpp at every corner and temperature end, and an amplitude sweep at tt. The results go into doc/model_ber.rst, failed runs too. |
| `make datasheet` | Writes doc/datasheet.md and its plots from the last `signoff run signoff/funrx.toml`. |

You need ngspice with XSPICE and its Icarus shim, Yosys, Icarus Verilog, Verilator, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic and netgen, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that this project is judged by. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Interface

| Port | Direction | Description |
| --- | --- | --- |
| cable | input | probe end of the cable, 3 V plus modulation |
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | high to receive. Low powers the analog cells down and returns the framing to idle. cfg and valid are kept. |
| rst_n | input | asynchronous reset of all logic, active low |
| tm | input | high enables the PRBS-5 checker and holds the framing idle. Low holds the checker clear. |
| track | input | high selects the period-locked sampling mode. Low keeps the ratiometric mode, in which every row of the specification is judged. |
| cfg[63:0] | output | configuration word. Each bit enters cfg[0], so the first data bit of a frame ends in cfg[63]. |
| valid | output | high once a whole frame has been taken. Only rst_n or the next start bit clears it. |
| pass, err[3:0] | output | test-mode result and saturating error count |
| rxd, rxc | output | recovered data and sampling clock |

A frame is at least 32 '0' bits, a '1' start bit and 64 data bits. The framing arms after eight consecutive '0' bits, takes exactly the 64 bits after the start bit and then raises valid. Between frames the line may carry anything or nothing. Once the line has carried no rising edge for about six sampling delays, rx_timer raises line_idle, which holds the framing idle until the next edge. After a long gap the coupling network has settled at the line's low level and the first '0' bits can be read as '1', and line_idle keeps '0' bits sent before the gap from arming the framing for them. After en rises, the start bit must come at least 50 us later, with '0' bits before it, so that the coupling network has recovered. In test mode the tester raises tm, sends 32 '0' bits and then 62 bits of PRBS-5 (x^5 + x^3 + 1, seed 11111) at 200 mVpp. The checker arms after eight '0' bits, locks on the five '1' bits that open the sequence, counts mismatches up to 15 and raises pass once 62 bits have been checked with no error.

The cable may reach its 3 V before vdd is up, and en may be low while it does. While en is low and vdd is up, a switch holds the amplifier's summing node to vss, and while vdd is down a clamp that needs no supply takes the coupling capacitor's ramp current into vdd. The stress bench covers four power-up orders at every corner and both temperature ends: vdd, cable and en together, the cable 20 us ahead with en following vdd, the cable 20 us ahead with en held low, and en raised 5 us after both ramps.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| circuits/ | one hand-written SPICE subcircuit a cell; rx_afe and rx_top are the parents |
| rtl/ | rx_shift, rx_prbs_check and rx_logic in SystemVerilog |
| layout/ | the device primitives of the drawn cells (devices.py) and one script for each drawn cell |
| benches/ | ngspice decks of the sign-off benches, the cable model, the output loads and the logic's co-simulation wrapper |
| python/ | all the project's Python: stimuli, device tables and sizing, edge, delay and device-voltage measurements, the command benches, the logic's SPICE writer, the crossed-corner runner and the results table |
| model/ | the real-number model of the chain, the cable source and the model's bit-error bench |
| flow/ | the Yosys script of the co-simulated netlist, and the constraints and configuration of the stock OpenROAD flow |
| sizing/ | the design target of every MOSFET |
| signoff/ | the sign-off configurations of the receiver (funrx.toml), of the drawn core (core.toml) and of the front-end cells still to be drawn (frontend.toml), their locked limits and the pending list |
| tests/ | pytest tests, the logic testbench, the generated PWL sources (tests/cases) and the planted faults (tests/faults) |
| doc/ | design review, design notes, crossed corners and the layout plots |

The reference for the single-cable scheme is R. N. Nagarkar, "An ASIC with Bipolar High-Voltage Transmit Switching for a Single-Cable Intra-Vascular Ultrasound Probe", MSc thesis, Delft University of Technology, 2019, section 1.4.
