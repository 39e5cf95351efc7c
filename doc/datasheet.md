<!-- Written by python/datasheet.py (make datasheet) from the sign-off run of signoff/funrx.toml on commit ab9ac1b; do not edit. -->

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

You send a frame as at least 32 '0' bits, a '1' start bit and 64 data bits. The framing arms after eight consecutive '0' bits, takes exactly the 64 bits after the start bit and then raises valid. It ignores the line until it is armed again, so a stray edge on an idle line never reaches cfg. After en rises, send the start bit at least 50 us later, with '0' bits before it, so that the coupling network has recovered.

To test a die, raise tm, send 32 '0' bits and then 62 bits of PRBS-5 (x^5 + x^3 + 1, seed 11111, first bits 11111000110111) at 200 mVpp. The checker arms after eight '0' bits, locks on the five '1' bits that open the sequence, counts mismatches up to 15 and raises pass once 62 bits have been checked with no error. cfg is not changed by a test run.

## Results

Every figure in this table comes from the sign-off run of signoff/funrx.toml on commit ab9ac1b. In it, rx_amp and rx_slicer are simulated from their layout, extracted by Magic with capacitance only, and every other analog cell from its schematic with estimated wire loads. Where a cell holds two figures, they are at -40 °C and at 125 °C, and a range gives the least and the greatest figure over the bits, samples or ramp orders. The model rows come from the real-number model with parameters from block runs at the same corner, the logic rows from Icarus, and the flow rows from the routed layout of the stock OpenROAD flow.

| Row | Limit | tt | ss, 1.62 V | ff, 1.98 V | Netlist |
| --- | --- | --- | --- | --- | --- |
| decode_errors | at most 0 | 0 |  |  | core extracted, the rest schematic |
| testmode_errors | at most 0 | 0 | 0 | 0 | core extracted, the rest schematic |
| testmode_pass | at least 1 | 1 | 1 | 1 | core extracted, the rest schematic |
| sample_delay | 165 to 335 ns | 231.4 to 231.8 at -40 °C / 253.9 to 254.5 at 125 °C | 296.8 to 297.2 at -40 °C / 320.4 to 320.9 at 125 °C | 177.1 to 177.6 at -40 °C / 194.5 to 195.7 at 125 °C | core extracted, the rest schematic |
| sample_delay_stretch (stretch) | 200 to 300 ns | 231.4 to 231.8 at -40 °C / 253.9 to 254.5 at 125 °C | 296.8 to 297.2 at -40 °C / 320.4 to 320.9 at 125 °C | 177.1 to 177.6 at -40 °C / 194.5 to 195.7 at 125 °C | core extracted, the rest schematic |
| amp_phase_margin | at least 55 deg | 70.09 at -40 °C / 67.42 at 125 °C | 74.32 at -40 °C / 71.62 at 125 °C | 63.63 at -40 °C / 62.01 at 125 °C | core extracted, the rest schematic |
| bias_phase_margin | at least 50 deg | 63.72 at -40 °C / 72.82 at 125 °C | 66.96 at -40 °C / 75.09 at 125 °C | 60.56 at -40 °C / 70.59 at 125 °C | schematic |
| startup_first_bit | at least 1 | 1 | 1 | 1 | core extracted, the rest schematic |
| bias_startup | at most 50 us | 5.982 to 9.41 at -40 °C / 6.511 to 9.613 at 125 °C | 7.59 to 9.103 at -40 °C / 8.236 to 9.616 at 125 °C | 4.537 to 9.49 at -40 °C / 4.933 to 9.598 at 125 °C | schematic |
| offset | -20 to 20 mV | -5.899 to 6.301 (mean ± 3 sigma) |  |  | core extracted, the rest schematic |
| hysteresis | at most 8 mV | 3.831 to 6.059 (30 samples) |  |  | core extracted, the rest schematic |
| supply_current | at most 600 uA | 157 |  |  | core extracted, the rest schematic |
| model_delay | -15 to 15 ns | 10.78 | -9.999 | -10.02 | model against transistors, core extracted, the rest schematic |
| model_ber (stretch) | at most 0.0001 | 0 | 0 | 0 | model |
| model_ber_bits (stretch) | at least 100000 | 1e+05 | 1e+05 | 1e+05 | model |
| logic_bench | at most 0 | 0 |  |  | model with the RTL, and the synthesised netlist, in Icarus |
| logic_reset | at most 0 | 0 |  |  | model with the RTL, and the synthesised netlist, in Icarus |
| flow_violations | at most 0 | 0 |  |  | routed layout of the stock flow |
| flow_setup_slack | at least 0 ns | 17.63 |  |  | routed layout of the stock flow |
| flow_hold_slack | at least 0 ns | 0.206 |  |  | routed layout of the stock flow |
| flow_derate | at least 5 % | 5 |  |  | routed layout of the stock flow |
| coupling_tau | at least 4 us | 6.224 at -40 °C / 6.732 at 125 °C | 7.849 at -40 °C / 8.98 at 125 °C | 4.865 at -40 °C / 5.273 at 125 °C | core extracted, the rest schematic |
| coupling_droop | at most 10 % | 6.308 at -40 °C / 6.059 at 125 °C | 4.399 at -40 °C / 2.38 at 125 °C | 7.916 at -40 °C / 7.514 at 125 °C | core extracted, the rest schematic |
| cable_rxd_delay | 0 to 60 ns | 5.57 to 37.56 at -40 °C / 20.63 to 43.72 at 125 °C | 20.14 to 47.04 at -40 °C / 23.32 to 53.66 at 125 °C | 6.14 to 30.39 at -40 °C / 17.67 to 35.56 at 125 °C | core extracted, the rest schematic |
| sample_guard | at least 20 ns | 73.26 to 161.1 at -40 °C / 86.29 to 143.7 at 125 °C | 70.52 to 179.2 at -40 °C / 45.95 to 203.5 at 125 °C | 28.7 to 211 at -40 °C / 40.5 to 196.7 at 125 °C | core extracted, the rest schematic |
| timer_sample_delay | 165 to 335 ns | 229.3 to 234.2 (30 samples) at -40 °C / 251.7 to 256.9 (30 samples) at 125 °C | 293.9 to 300.2 (30 samples) at -40 °C / 317.1 to 324.3 (30 samples) at 125 °C | 175.8 to 179.4 (30 samples) at -40 °C / 193.4 to 197.5 (30 samples) at 125 °C | schematic |
| timer_sample_sigma | at most 0.008 | 0.005622 (sigma/mean) at -40 °C / 0.005036 (sigma/mean) at 125 °C | 0.005674 (sigma/mean) at -40 °C / 0.005505 (sigma/mean) at 125 °C | 0.005104 (sigma/mean) at -40 °C / 0.004459 (sigma/mean) at 125 °C | schematic |
| hysteresis_static | 0 to 8 mV | 0.01559 |  |  | schematic |
| startup_en_first_bit | at least 1 | 1 | 1 | 1 | core extracted, the rest schematic |
| soa_overvoltage | at most 100 mV | 0 to 49.8 at -40 °C / 0 to 46.3 at 125 °C | 0 to 59.8 at -40 °C / 0 to 45.8 at 125 °C | 0 to 65.6 at -40 °C / 0 to 67.3 at 125 °C | core extracted, the rest schematic |
| soa_forward | at most 300 mV | 0 to 49.7 at -40 °C / 0 to 43.8 at 125 °C | 0 to 59.8 at -40 °C / 0 to 45.8 at 125 °C | 0 to 65.6 at -40 °C / 0 to 48.5 at 125 °C | core extracted, the rest schematic |
| soa_forward_ramp | at most 600 mV | 404.4 to 500.8 at -40 °C / 256.4 to 433.2 at 125 °C | 450.7 to 519.3 at -40 °C / 308.1 to 450 at 125 °C | 325 to 481.8 at -40 °C / 199.5 to 414.9 at 125 °C | core extracted, the rest schematic |
| rtl_logic_failures | at most 0 | 0 |  |  | RTL in Icarus |
| rtl_logic_checks | at least 16 | 16 |  |  | RTL in Icarus |
| testmode_errors_ss_125C | at most 0 |  | 0 |  | core extracted, the rest schematic |
| testmode_pass_ss_125C | at least 1 |  | 1 |  | core extracted, the rest schematic |
| testmode_errors_ff_n40C | at most 0 |  |  | 0 | core extracted, the rest schematic |
| testmode_pass_ff_n40C | at least 1 |  |  | 1 | core extracted, the rest schematic |
| startup_first_bit_ss_125C | at least 1 |  | 1 |  | core extracted, the rest schematic |
| startup_en_first_bit_ss_125C | at least 1 |  | 1 |  | core extracted, the rest schematic |

## Sampling delay over mismatch

The sampling delay of rx_edge and rx_timer with the reference and bias, over the 30 mismatch samples of the timer bench at each corner and temperature end, each sample taken as the mean of its bits (schematic, the sign-off run of signoff/funrx.toml on commit ab9ac1b):

| Corner | Temperature | Mean | Sigma | Sigma/mean | Least and greatest sample | Mean ± 3 sigma |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 1.8 V | -40 °C | 231.7 ns | 1.30 ns | 0.56% | 229.4 to 234.1 ns | 227.8 to 235.6 ns |
| tt, 1.8 V | 125 °C | 254.4 ns | 1.28 ns | 0.50% | 251.8 to 256.8 ns | 250.5 to 258.2 ns |
| ss, 1.62 V | -40 °C | 296.9 ns | 1.68 ns | 0.57% | 293.9 to 300.2 ns | 291.8 to 302.0 ns |
| ss, 1.62 V | 125 °C | 320.7 ns | 1.77 ns | 0.55% | 317.2 to 324.2 ns | 315.4 to 326.0 ns |
| ff, 1.98 V | -40 °C | 177.6 ns | 0.91 ns | 0.51% | 175.9 to 179.3 ns | 174.9 to 180.3 ns |
| ff, 1.98 V | 125 °C | 195.3 ns | 0.87 ns | 0.45% | 193.6 to 197.0 ns | 192.7 to 197.9 ns |

## Curves

Sampling delay against temperature at each corner, the band covering every bit of the timing bench at 200 mVpp (schematic with the core extracted, the sign-off run of signoff/funrx.toml on commit ab9ac1b):

![Sampling delay](datasheet_sample_delay.png)

Loop gain and phase of the data amplifier at tt, opened at aout with its real loads (schematic with the core extracted, the sign-off run of signoff/funrx.toml on commit ab9ac1b):

![Amplifier loop](datasheet_amp_loop.png)

Input-referred offset over the 30 mismatch samples of the offset bench at tt (schematic with the core extracted, the sign-off run of signoff/funrx.toml on commit ab9ac1b):

![Offset](datasheet_offset.png)

Probe voltage, aout, rxd and rxc over four bits at 200 mVpp, tt and 125 °C, from the timing bench (schematic with the core extracted, the sign-off run of signoff/funrx.toml on commit ab9ac1b):

![Waveforms](datasheet_waveforms.png)

Delay from the source edge at the system end to the sampling edge, of the real-number model and of the transistors, bit by bit, on the timing bench's pattern (model with parameters from block runs against the schematic with the core extracted, the sign-off run of signoff/funrx.toml on commit ab9ac1b):

![Model against transistors](datasheet_model_delay.png)

Layout of the drawn core, rx_amp and rx_slicer, from layout/rx_amp.py and layout/rx_slicer.py on the device primitives of layout/devices.py:

![rx_amp](rx_amp.png)

![rx_slicer](rx_slicer.png)
