# funrx

funrx is the configuration-data receiver of a single-cable intravascular ultrasound probe ASIC, in SKY130 on 1.8 V devices. The system end of a 2 m, 42 AWG cable holds the line at 3 V and raises it by 200 to 500 mVpp for each bit. Every bit starts with a rising edge and lasts 500 ns (2 Mb/s), and the line stays high for 125 ns in a '0' and 375 ns in a '1'. funrx recovers the bits and a sampling clock from this modulation, shifts a framed 64-bit word into its configuration register, and in test mode checks a PRBS-5 sequence. It works from 1.62 to 1.98 V and from -40 to 125 °C.

The clock is recovered by a ratiometric timer. Each rising edge of the recovered data resets a MIM capacitor Ct to VDD, and a copy of the bias current VDD/(2 Rb) discharges it. A comparator raises the sampling clock when the ramp crosses VDD/2, so the sampling delay is Rb·Ct and holds no VDD. It lands near 240 ns after the data edge, where a '0' is already low and a '1' is still high.

```
             Cc     Rin                Rf || Cf
  cable ----||----/\/\/--+-------------/\/\/-----+
                         |                       |
                         +--(-) rx_amp --------- +-- aout --(-) rx_slicer -- rxd --+-- rx_edge -- rx_timer -- rxc
                  vref --(+)                       vref ----(+)                     |                            |
                                                                                    +------> rx_logic <----------+
                                                                                              cfg[63:0], valid, pass, err[3:0]
  rx_ref: vref = VDD/2        rx_bias_ota + rx_bias: Ib = VDD/(2 Rb), mirrored to amplifier, slicer and timer
```

## Results

All figures below come from one `signoff run signoff/funrx.toml` of commit b9bd31e, made by `.ci/run` in a fresh clone with an empty HOME. Every analog figure is from the schematic (hand-written SPICE with estimated wire loads), simulated in ngspice, and rtl_logic_failures is from the RTL in Icarus. No layout is drawn, so no figure is from an extracted layout, and the real-number model is not built, so none is from the model. A row marked open is listed in signoff/pending with its reason.

| Row | Limit | tt | ss, 1.62 V | ff, 1.98 V | Status |
| --- | --- | --- | --- | --- | --- |
| decode_errors | 0 | 64 | tt only | tt only | open: missed, the logic loses its state in the transient (design notes) |
| supply_current | at most 600 uA | 157.9 uA | tt only | tt only | met |
| testmode_errors | 0 | 0 (no bit checked) | 12 | 15 | open: missed, see the design notes |
| testmode_pass | 1 | 0 | 0 | 0 | open: missed, see the design notes |
| sample_delay | 165 to 335 ns | 230.3 to 254.2 | 295.5 to 322.1 | 175.9 to 199.2 | met |
| sample_delay_stretch | 200 to 300 ns | 230.3 to 254.2 | 295.5 to 322.1 | 175.9 to 199.2 | stretch, unmet at ss and ff |
| amp_phase_margin | at least 55° | 77.0 / 74.8 | 81.6 / 79.3 | 70.0 / 68.9 | met |
| bias_phase_margin | at least 50° | 67.1 / 68.5 | 69.5 / 70.7 | 64.2 / 65.9 | met |
| bias_startup | at most 50 us | 9.4 to 9.5, 5.7 to 6.2 | 9.2 to 9.5, 7.0 to 7.7 | 9.5 to 9.5, 4.5 to 4.8 | met |
| startup_first_bit | 1 | 1 | 1 | 1 | met |
| offset | \|mean\| + 3 sigma at most 20 mV | 7.04 mV (mean 0.30, sigma 2.25, 30 samples) | tt only | tt only | met |
| hysteresis | at most 8 mV | 2.24 to 5.58 mV (30 samples) | tt only | tt only | met |
| model_delay, model_ber | | not built | | | open: no model |
| logic_bench, logic_reset, flow rows | | not built | | | open |

Project rows, from the same run:

| Row | Limit | tt | ss, 1.62 V | ff, 1.98 V | Status |
| --- | --- | --- | --- | --- | --- |
| coupling_tau | at least 4 us | 5.43 / 5.97 | 6.88 / 8.03 | 4.22 / 4.56 | met |
| coupling_droop | under 10% over 375 ns | 6.6 / 5.5 | 4.3 / 1.3 | 8.7 / 8.3 | met |
| cable_rxd_delay | 0 to 60 ns | 6.5 to 26.7 | 13.4 to 32.5 | 9.5 to 22.4 | met |
| startup_en_first_bit | 1 | 1 | 1 | 1 | met |
| rtl_logic_failures | 0 | 0 of 16 checks | | | met |

Where a cell holds two figures, they are at -40 °C and 125 °C. The run took 22 min 38 s of wall time on 8 cores, most of it in the rx_top benches. bias_startup gives the settling time from the start of the 10 us supply ramp, then from en rising. The sampling delay is measured on every bit of a 32-bit preamble and 32 mixed bits at 200 mVpp.


## Set-up and use

On a fresh machine two commands do all the set-up. Each installs the Python packages it needs first (numpy, scipy, gdstk, matplotlib and pytest) and checks for the tools.

| Command | What it does |
| --- | --- |
| `make sim` | Synthesises the logic and runs the whole receiver on transistors in ngspice: a 64-bit frame through the cable model. `CORNER` (tt, ss or ff, default tt), `VDD` and `T` select the corner. |
| `make test` | Runs the tests (pytest), `signoff run` on each configuration in signoff/, and prints signoff/pending. |

Other targets:

| Command | What it does |
| --- | --- |
| `make testmode AMP=0.2` | The tester's run: tm high, 32 '0' bits and 62 bits of PRBS-5 at AMP volts peak to peak, then pass and the error count. |
| `make tables` | ngspice sweeps of nfet_01v8, nfet_01v8_lvt and pfet_01v8 (gm/ID, gm/gds and ft against VGS and L) and an inverter delay table, into build/tables. |
| `make sizes` | Sizes every device of the leaves from the tables and the targets in sizing/, and prints each W and L with its target. |
| `make logic` | Yosys synthesis of rtl/ onto sky130_fd_sc_hd. It writes the gate-level netlist, compiles it with the PDK's cell models into build/logic/rx_logic_cosim.vvp for the co-simulated benches, and writes it as SPICE (build/logic/rx_logic.spice) for the logic-current run. |
| `make cases` | Writes the PWL sources of the benches into tests/cases. |
| `make layout` | Draws rx_amp and rx_slicer with gdstk into build/layout and writes doc/rx_amp.png and doc/rx_slicer.png. |
| `make ext` | Extracts the drawn core with Magic into build/extracted and reruns test mode at tt with it. |
| `make crossed` | Runs each block's shortest bench at six crossed corners, outside CI, and writes its table into doc/crossed_corners_table.rst. |
| `make model-ber`, `make datasheet` | Not built yet. Each says so and exits non-zero. |

You need ngspice with XSPICE and its Icarus shim, Yosys, Icarus Verilog, Magic and netgen, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that this project is judged by. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Interface

| Port | Direction | Description |
| --- | --- | --- |
| cable | input | probe end of the cable, 3 V plus modulation |
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | high to receive. Low powers the analog cells down and returns the framing to idle. cfg and valid are kept. |
| rst_n | input | asynchronous reset of all logic, active low |
| tm | input | high enables the PRBS-5 checker and holds the framing idle. Low holds the checker clear. |
| cfg[63:0] | output | configuration word. Each bit enters cfg[0], so the first data bit of a frame ends in cfg[63]. |
| valid | output | high once a whole frame has been taken. Only rst_n or the next start bit clears it. |
| pass, err[3:0] | output | test-mode result and saturating error count |
| rxd, rxc | output | recovered data and sampling clock |

A frame is at least 32 '0' bits, a '1' start bit and 64 data bits. The framing arms after eight consecutive '0' bits, takes exactly the 64 bits after the start bit and then raises valid. After en rises, the start bit must come at least 50 us later, with '0' bits before it, so that the coupling network has recovered. In test mode the tester raises tm, sends 32 '0' bits and then 62 bits of PRBS-5 (x^5 + x^3 + 1, seed 11111) at 200 mVpp. The checker arms after eight '0' bits, locks on the five '1' bits that open the sequence, counts mismatches up to 15 and raises pass once 62 bits have been checked with no error.

The cable may reach its 3 V before vdd is up, and en may be low while it does. While en is low and vdd is up, a switch holds the amplifier's summing node to vss, and while vdd is down a clamp that needs no supply takes the coupling capacitor's ramp current into vdd. The stress bench covers four power-up orders at every corner and both temperature ends: vdd, cable and en together, the cable 20 us ahead with en following vdd, the cable 20 us ahead with en held low, and en raised 5 us after both ramps.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| circuits/ | one hand-written SPICE subcircuit a cell; rx_afe and rx_top are the parents |
| rtl/ | rx_shift, rx_prbs_check and rx_logic in SystemVerilog |
| layout/ | the gdstk script that draws rx_amp and rx_slicer |
| benches/ | ngspice decks of the sign-off benches, the cable model and the output loads |
| python/ | stimuli, edge, delay and device-voltage measurements, the decode command bench, sizing, the crossed-corner runner and the results table |
| scripts/ | device tables, logic synthesis, the co-simulation wrapper and the SPICE writer |
| sizing/ | the design target of every MOSFET |
| signoff/ | the sign-off configurations of the receiver (funrx.toml) and of the drawn core (core.toml), their locked limits and the pending list |
| tests/ | pytest tests, the logic testbench, the generated PWL sources (tests/cases) and the planted faults (tests/faults) |
| doc/ | design review, design notes, crossed corners and the layout plots |

The reference for the single-cable scheme is R. N. Nagarkar, "An ASIC with Bipolar High-Voltage Transmit Switching for a Single-Cable Intra-Vascular Ultrasound Probe", MSc thesis, Delft University of Technology, 2019, section 1.4.
