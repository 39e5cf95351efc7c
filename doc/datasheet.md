<!-- Written by python/datasheet.py (make datasheet) from the sign-off run of signoff/funrx.toml on commit 82163e1; do not edit. -->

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

Every figure in this table comes from the sign-off run of signoff/funrx.toml on commit 82163e1. In it, rx_amp and rx_slicer are simulated from their layout, extracted by Magic with capacitance only, and every other analog cell from its schematic with estimated wire loads. Where a cell holds two figures, they are at -40 °C and at 125 °C, and a range gives the least and the greatest figure over the bits, samples or ramp orders. The model rows come from the real-number model with parameters from block runs at the same corner, the logic rows from Icarus, and the flow rows from the routed layout of the stock OpenROAD flow.

| Row | Limit | tt | ss, 1.62 V | ff, 1.98 V | Netlist |
| --- | --- | --- | --- | --- | --- |
| decode_errors | at most 0 | 0 |  |  | core extracted, the rest schematic |
| testmode_errors | at most 0 | 0 | 0 | 0 | core extracted, the rest schematic |
| testmode_pass | at least 1 | 1 | 1 | 1 | core extracted, the rest schematic |
| sample_delay | 165 to 335 ns | 231.4 to 231.7 at -40 °C / 250.8 to 252.6 at 125 °C | 294.8 to 296.6 at -40 °C / 315.9 to 321.1 at 125 °C | 176.3 to 177.1 at -40 °C / 191.6 to 192.4 at 125 °C | core extracted, the rest schematic |
| sample_delay_stretch (stretch) | 200 to 300 ns | 231.4 to 231.7 at -40 °C / 250.8 to 252.6 at 125 °C | 294.8 to 296.6 at -40 °C / 315.9 to 321.1 at 125 °C | 176.3 to 177.1 at -40 °C / 191.6 to 192.4 at 125 °C | core extracted, the rest schematic |
| amp_phase_margin | at least 55 deg | 72.55 at -40 °C / 69.96 at 125 °C | 76.74 at -40 °C / 74.07 at 125 °C | 66.12 at -40 °C / 64.61 at 125 °C | core extracted, the rest schematic |
| bias_phase_margin | at least 50 deg | 64.28 at -40 °C / 75.4 at 125 °C | 68.71 at -40 °C / 78.35 at 125 °C | 59.72 at -40 °C / 72.23 at 125 °C | schematic |
| startup_first_bit | at least 1 | 1 | 1 | 1 | core extracted, the rest schematic |
| bias_startup | at most 50 us | 5.766 to 9.415 at -40 °C / 6.308 to 9.542 at 125 °C | 7.092 to 9.195 at -40 °C / 7.778 to 9.523 at 125 °C | 4.508 to 9.497 at -40 °C / 4.912 to 9.549 at 125 °C | schematic |
| offset | -20 to 20 mV | -5.11 to 4.147 (mean ± 3 sigma) |  |  | core extracted, the rest schematic |
| hysteresis | at most 8 mV | 2.76 to 6.395 (30 samples) |  |  | core extracted, the rest schematic |
| supply_current | at most 600 uA | 154.9 |  |  | core extracted, the rest schematic |
| model_delay | -15 to 15 ns | 8.604 | -5.035 | -5.392 | model against transistors, core extracted, the rest schematic |
| model_ber (stretch) | at most 0.0001 | 0 | 0 | 0 | model |
| model_ber_bits (stretch) | at least 100000 | 1e+05 | 1e+05 | 1e+05 | model |
| logic_bench | at most 0 | 0 |  |  | model with the RTL, and the synthesised netlist, in Icarus |
| logic_reset | at most 0 | 0 |  |  | model with the RTL, and the synthesised netlist, in Icarus |
| flow_violations | at most 0 | 0 |  |  | routed layout of the stock flow |
| flow_setup_slack | at least 0 ns | 17.63 |  |  | routed layout of the stock flow |
| flow_hold_slack | at least 0 ns | 0.206 |  |  | routed layout of the stock flow |
| flow_derate | at least 5 % | 5 |  |  | routed layout of the stock flow |
| coupling_tau | at least 4 us | 6.262 at -40 °C / 6.818 at 125 °C | 7.907 at -40 °C / 9.282 at 125 °C | 4.884 at -40 °C / 5.274 at 125 °C | core extracted, the rest schematic |
| coupling_droop | at most 10 % | 6.054 at -40 °C / 5.552 at 125 °C | 4.147 at -40 °C / 1.328 at 125 °C | 7.728 at -40 °C / 7.521 at 125 °C | core extracted, the rest schematic |
| cable_rxd_delay | 0 to 60 ns | 5.07 to 26.24 at -40 °C / 18.73 to 31.41 at 125 °C | 17.35 to 33.11 at -40 °C / 21.76 to 38.39 at 125 °C | 5.22 to 21.22 at -40 °C / 15.8 to 25.74 at 125 °C | core extracted, the rest schematic |
| sample_guard | at least 20 ns | 81.93 to 154.3 at -40 °C / 95.3 to 137.1 at 125 °C | 77.6 to 172.7 at -40 °C / 55.33 to 195.1 at 125 °C | 34.15 to 206 at -40 °C / 44.44 to 193.6 at 125 °C | core extracted, the rest schematic |
| timer_sample_delay | 165 to 335 ns | 230.7 to 244 (30 samples) |  |  | schematic |
| startup_en_first_bit | at least 1 | 1 | 1 | 1 | core extracted, the rest schematic |
| soa_overvoltage | at most 100 mV | 0 to 59.9 at -40 °C / 0 to 61.1 at 125 °C | 0 to 69.7 at -40 °C / 0 to 54 at 125 °C | 0 to 77.9 at -40 °C / 0 to 76.7 at 125 °C | core extracted, the rest schematic |
| soa_forward | at most 300 mV | 0 to 56.9 at -40 °C / 0 to 53.5 at 125 °C | 0 to 69.7 at -40 °C / 0 to 41.9 at 125 °C | 0 to 76.9 at -40 °C / 0 to 67.6 at 125 °C | core extracted, the rest schematic |
| soa_forward_ramp | at most 600 mV | 404.6 to 500.8 at -40 °C / 256.5 to 433.2 at 125 °C | 450.7 to 519.3 at -40 °C / 308.2 to 450 at 125 °C | 325.6 to 481.8 at -40 °C / 199.7 to 414.9 at 125 °C | core extracted, the rest schematic |
| rtl_logic_failures | at most 0 | 0 |  |  | RTL in Icarus |
| rtl_logic_checks | at least 16 | 16 |  |  | RTL in Icarus |
| testmode_errors_ss_125C | at most 0 |  | 0 |  | core extracted, the rest schematic |
| testmode_pass_ss_125C | at least 1 |  | 1 |  | core extracted, the rest schematic |
| testmode_errors_ff_n40C | at most 0 |  |  | 0 | core extracted, the rest schematic |
| testmode_pass_ff_n40C | at least 1 |  |  | 1 | core extracted, the rest schematic |
| startup_first_bit_ss_125C | at least 1 |  | 1 |  | core extracted, the rest schematic |
| startup_en_first_bit_ss_125C | at least 1 |  | 1 |  | core extracted, the rest schematic |

## Curves

Sampling delay against temperature at each corner, the band covering every bit of the timing bench at 200 mVpp (schematic with the core extracted, the sign-off run of signoff/funrx.toml on commit 82163e1):

![Sampling delay](datasheet_sample_delay.png)

Loop gain and phase of the data amplifier at tt, opened at aout with its real loads (schematic with the core extracted, the sign-off run of signoff/funrx.toml on commit 82163e1):

![Amplifier loop](datasheet_amp_loop.png)

Input-referred offset over the 2 mismatch samples of the offset bench at tt (schematic with the core extracted, the sign-off run of signoff/funrx.toml on commit 82163e1):

![Offset](datasheet_offset.png)

Probe voltage, aout, rxd and rxc over four bits at 200 mVpp, tt and 125 °C, from the timing bench (schematic with the core extracted, the sign-off run of signoff/funrx.toml on commit 82163e1):

![Waveforms](datasheet_waveforms.png)

Delay from the source edge at the system end to the sampling edge, of the real-number model and of the transistors, bit by bit, on the timing bench's pattern (model with parameters from block runs against the schematic with the core extracted, the sign-off run of signoff/funrx.toml on commit 82163e1):

![Model against transistors](datasheet_model_delay.png)

Layout of the drawn core, rx_amp and rx_slicer, from layout/draw_core.py:

![rx_amp](rx_amp.png)

![rx_slicer](rx_slicer.png)
