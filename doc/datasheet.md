<!-- Written by python/datasheet.py (make datasheet) from the sign-off run of signoff/funrx.toml on commit d731ad5; do not edit. -->

# funrx

funrx receives the configuration word of a single-cable intravascular ultrasound probe ASIC. The system end of the cable holds the line at 3 V and raises it for each bit, and funrx recovers the bits and a sampling clock from that modulation, shifts a framed 64-bit word into its configuration register, and in test mode checks a PRBS-5 sequence. It is built in SKY130 on 1.8 V devices.

The sampling clock comes from a ratiometric timer. Each rising edge of the recovered data charges a MIM capacitor to vdd, and a copy of the bias current vdd/(2 Rb) discharges it. A comparator raises rxc when the ramp crosses vdd/2, so the sampling delay is Rb·Ct and holds no vdd.

## Interface

| Pin | Direction | Allowed range | Description |
| --- | --- | --- | --- |
| cable | input | 0 to 3.5 V | probe end of the cable: 3 V with 200 to 500 mVpp of modulation |
| vdd | supply | 1.62 to 1.98 V | supply of the analog cells and the logic |
| vss | supply | 0 V | ground |
| en | input | 0 to vdd | high to receive. Low powers the analog cells down and returns the framing to idle. cfg and valid are kept. |
| rst_n | input | 0 to vdd | asynchronous reset of all logic, low active |
| tm | input | 0 to vdd | high enables the PRBS-5 checker. Low holds it clear. |
| track | input | 0 to vdd | high selects the period-locked sampling mode. Low keeps the ratiometric mode. |
| cfg[63:0] | output | 0 to vdd | configuration word. Each bit enters cfg[0], so the first data bit of a frame ends in cfg[63]. |
| valid | output | 0 to vdd | high once a whole frame has been taken, low from the next start bit |
| pass, err[3:0] | output | 0 to vdd | test-mode result and saturating error count |
| rxd, rxc | output | 0 to vdd | recovered data and sampling clock |

The cable may reach its 3 V before vdd is up, and en may be low while it does. You may power the receiver up in any of the four orders that the stress bench covers at every corner and both temperature ends:

| Order | Sequence |
| --- | --- |
| 1 | vdd, cable and en ramp together over 10 us |
| 2 | the cable ramps 20 us ahead of vdd, and en follows vdd |
| 3 | the cable ramps 20 us ahead of vdd, and en stays low |
| 4 | en rises 5 us after both ramps |

In every order no terminal pair of a 1.8 V MOSFET sees more than the supply plus 100 mV. Once vdd is up no junction is forward biased by more than 300 mV, and while vdd ramps by no more than 600 mV.

## Operating conditions

| Quantity | Range |
| --- | --- |
| Supply vdd | 1.62 to 1.98 V |
| Temperature | -40 to 125 °C |
| Cable DC level | 3 V |
| Modulation | 200 to 500 mVpp, rising at the start of every bit |
| Bit rate | 2 Mb/s, 500 ns a bit |
| '0' and '1' | line high for 125 ns and for 375 ns |
| Cable | 2 m, 42 AWG, matched at the system end |

## Using the receiver

You send a frame as at least 32 '0' bits, a '1' start bit and 64 data bits. The framing arms after eight consecutive '0' bits, takes exactly the 64 bits after the start bit and then raises valid. Between frames the line may carry anything or nothing, and every frame needs its own 32 '0' bits. Once the line has carried no rising edge for about six sampling delays (row idle_delay), the framing returns to its idle state until the next edge. '0' bits sent before a gap therefore never arm it for the bits after the gap, where the coupling network has settled at the line's low level and the first '0' bits can be read as '1'. A frame cut short by a gap leaves valid low, and the next whole frame is taken. After en rises, send the start bit at least 50 us later, with '0' bits before it, so that the coupling network has recovered.

To test a die, raise tm, send 32 '0' bits and then 62 bits of PRBS-5 (x^5 + x^3 + 1, seed 11111, first bits 11111000110111) at 200 mVpp. The checker arms after eight '0' bits, locks on the five '1' bits that open the sequence, counts mismatches up to 15 and raises pass once 62 bits have been checked with no error. cfg is not changed by a test run.

## Period-locked mode

In the ratiometric mode (track low) the sampling edge sits at Rb·Ct after each data edge, so it follows the kit's spread of R and C and cannot follow a change of bit rate. Raise track when your link runs at a bit rate other than 2 Mb/s, or when you need the sampling edge in the middle of the bit. A delay-locked loop then sets the timer's discharge current so that the sampling edge lands at half the bit period, at bit periods of 400 to 600 ns (1.67 to 2.5 Mb/s). Every bit starts with a rising edge, so the loop sees the period on every bit, whatever the data.

The loop starts from the ratiometric delay at every frame. It is preset while track or en is low, while the bias starts, and once the line has been idle for about four sampling delays. It locks within 24 rxd edges, counted from the first rxd edge after en, after track rises or after an idle gap. After en the coupling network recovers for 25 to 44 bits before '0' bits give rxd edges, and the loop then locks within 24 edges, so the 50 us of '0' bits that you send after en ahead of the first start bit cover the lock as well. Later frames need the usual 32 '0' bits. At a bit rate other than 2 Mb/s the ratiometric delay may miss the bit's window, so the start bit must come after the loop has locked, at least 24 rxd edges into the preamble. You may change track at any time between frames. A change inside a frame keeps one rxc edge a bit, and while the loop settles the sampling delay moves from the ratiometric one to half the bit period.

The logic and its timing do not change with the mode. The specification's rows are judged with track low. The table gives the sampling delay of both modes at 2 Mb/s, over every bit of the timing bench (track low) and every locked bit of the lock bench (track high), and the rxd edges to lock, the greater of the counts after en and after the gap (the sign-off run of signoff/funrx.toml on commit d731ad5):

| Corner | Temperature | Ratiometric (track low) | Period-locked (track high) | rxd edges to lock |
| --- | --- | --- | --- | --- |
| tt, 1.8 V | -40 °C | 231.0 to 231.8 ns | 250.4 to 250.9 ns | 2 |
| tt, 1.8 V | 125 °C | 253.3 to 254.4 ns | 250.3 to 251.5 ns | 1 |
| ss, 1.62 V | -40 °C | 296.1 to 297.2 ns | 251.3 to 251.8 ns | 11 |
| ss, 1.62 V | 125 °C | 319.4 to 320.9 ns | 251.2 to 252.0 ns | 9 |
| ff, 1.98 V | -40 °C | 177.0 to 177.6 ns | 250.2 to 250.7 ns | 7 |
| ff, 1.98 V | 125 °C | 194.6 to 195.6 ns | no lock in this run (signoff/pending) | none |

Sampling delay of every rxd edge of the frame after en and of the frame after a 20 us idle gap, track high, at the two RC ends (schematic with the core extracted, the sign-off run of signoff/funrx.toml on commit d731ad5):

![Lock at the RC ends](datasheet_lock.png)

## Results

Every figure in this table comes from the sign-off run of signoff/funrx.toml on commit d731ad5. In it, rx_amp and rx_slicer are simulated from their layout, extracted by Magic with capacitance only, and every other analog cell from its schematic with estimated wire loads. Where a cell holds two figures, they are at -40 °C and at 125 °C, and a range gives the least and the greatest figure over the bits, samples or ramp orders. The model rows come from the real-number model with parameters from block runs at the same corner, the logic rows from Icarus, and the flow rows from the routed layout of the stock OpenROAD flow.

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

## Sampling delay over mismatch

The sampling delay of rx_edge and rx_timer with the reference and bias, over the 30 mismatch samples of the timer bench at each corner and temperature end, each sample taken as the mean of its bits (schematic, the sign-off run of signoff/funrx.toml on commit d731ad5):

| Corner | Temperature | Mean | Sigma | Sigma/mean | Least and greatest sample | Mean ± 3 sigma |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 1.8 V | -40 °C | 231.6 ns | 1.24 ns | 0.53% | 229.7 to 234.9 ns | 227.9 to 235.3 ns |
| tt, 1.8 V | 125 °C | 254.1 ns | 1.15 ns | 0.45% | 252.4 to 257.2 ns | 250.6 to 257.6 ns |
| ss, 1.62 V | -40 °C | 297.1 ns | 1.64 ns | 0.55% | 294.0 to 301.2 ns | 292.2 to 302.1 ns |
| ss, 1.62 V | 125 °C | 320.5 ns | 1.63 ns | 0.51% | 318.0 to 324.9 ns | 315.6 to 325.4 ns |
| ff, 1.98 V | -40 °C | 177.5 ns | 0.83 ns | 0.47% | 176.2 to 179.7 ns | 175.0 to 180.0 ns |
| ff, 1.98 V | 125 °C | 195.3 ns | 0.81 ns | 0.41% | 193.8 to 197.3 ns | 192.8 to 197.7 ns |

## Curves

Sampling delay against temperature at each corner, the band covering every bit of the timing bench at 200 mVpp (schematic with the core extracted, the sign-off run of signoff/funrx.toml on commit d731ad5):

![Sampling delay](datasheet_sample_delay.png)

Loop gain and phase of the data amplifier at tt, opened at aout with its real loads (schematic with the core extracted, the sign-off run of signoff/funrx.toml on commit d731ad5):

![Amplifier loop](datasheet_amp_loop.png)

Input-referred offset over the 30 mismatch samples of the offset bench at tt (schematic with the core extracted, the sign-off run of signoff/funrx.toml on commit d731ad5):

![Offset](datasheet_offset.png)

Probe voltage, aout, rxd and rxc over four bits at 200 mVpp, tt and 125 °C, from the timing bench (schematic with the core extracted, the sign-off run of signoff/funrx.toml on commit d731ad5):

![Waveforms](datasheet_waveforms.png)

Delay from the source edge at the system end to the sampling edge, of the real-number model and of the transistors, bit by bit, on the timing bench's pattern (model with parameters from block runs against the schematic with the core extracted, the sign-off run of signoff/funrx.toml on commit d731ad5):

![Model against transistors](datasheet_model_delay.png)

Layout of the drawn core, rx_amp and rx_slicer, from layout/rx_amp.py and layout/rx_slicer.py on the device primitives of layout/devices.py:

![rx_amp](rx_amp.png)

![rx_slicer](rx_slicer.png)
