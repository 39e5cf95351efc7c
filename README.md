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

Every figure below comes from one `signoff run signoff/funrx.toml` and one `signoff run signoff/core.toml` of commit 82163e1, made on a machine with 8 cores. Both ended in SIGNOFF PASS. python/results_table.py wrote the first table from the run's spec folder. In the funrx run, rx_amp and rx_slicer are simulated from their layout, extracted by Magic with capacitance only, in every bench that holds them, and every other cell is simulated from its schematic with estimated wire loads. The Netlist column says which. signoff itself labels every funrx figure "schematic", because some cells of each bench are. In decode, testmode and startup the synthesised logic runs at gate level in Icarus inside the same ngspice run. The model rows come from the real-number model in model/, whose parameters come from block runs at the same corner, and the flow rows from the routed layout of the stock OpenROAD flow.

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

Where a cell holds two figures, they are at -40 °C and at 125 °C. A range gives the least and the greatest figure of the run, over the bits, the samples or the four ramp orders of the stress bench. The locked testmode and startup rows run at each corner's own temperature, and the rows ending in _ss_125C and _ff_n40C run the whole receiver at the other end. bias_startup gives the settling time from en rising and from the start of the 10 us supply ramp. sample_delay_stretch is a stretch row and gates nothing: the RC spread of the PDK alone is wider than its window, so it stays unmet at ss and ff. model_ber and model_ber_bits are stretch rows too, and are met.

The supply current at tt is 154.9 uA. Of this, 151.3 uA is the analog front end, from ngspice's supply current over the frame in the co-simulated run, and 3.6 uA is the logic, from a run of the synthesised netlist on the PDK's transistor-level cells driven by the same run's own rxc, rxd_late and control waveforms over its busiest 10 us.

The 30 samples of the timer bench at tt give a sampling delay of 237.7 ns mean and 3.3 ns sigma, so mean ± 3 sigma is 227.8 to 247.6 ns. Over the locked corners and both temperature ends the timing bench reads 176.3 ns (ff, -40 °C) to 321.1 ns (ss, 125 °C), and 176.3 to 326.9 ns at the crossed corners (doc/crossed_corners.rst). With the 3-sigma spread added, the locked extremes become 166.4 and 330.9 ns, inside 165 to 335 ns. From the probe-end edge of the cable, the sampling edge lies 182.3 to 359.2 ns into the bit over the locked corners. The guard from the sampling edge to the nearest falling edge of rxd is at least 34.2 ns (ff, -40 °C).

### Model, logic and flow

The real-number model (model/rx_model.sv) runs the chain on a 1 ns step: the cable as a dead time and one pole, the coupling as the probe voltage less its running mean over Rin·Cc, the amplifier as one pole with a slew limit and the rails, the slicer with its two trip points and delays, the one-shot, and the timer as Rb·Ct/k plus its fixed delays. python/model_params.py takes every parameter from block runs of the cells at the corner (benches/model_*.sp), never from the timing bench. model_delay then runs the model in Icarus on the timing bench's pattern, with its rxd and rxc driving the RTL, and the timing deck on transistors, and compares the delay from the source edge and from the rxd edge to the rxc edge on every bit. The largest difference is +8.6 ns at tt, -5.0 ns at ss and -5.4 ns at ff. The rxd-to-rxc delays alone agree within 1.4 ns, and the rest comes from the amplifier, whose single pole has about 4.5 ns less group delay than the transistors (doc/design_notes.rst).

model_ber sends 1e5 bits of PRBS-15 at 100 mVpp through the model at each corner, once with the input-referred offset at +20 mV and once at -20 mV, the largest 3-sigma offset that the offset row lets through. The input-referred noise, 597 uV rms at tt, is estimated from .noise of the front end at the corner, integrated from 20 kHz to 500 MHz, and applied as a seeded Gaussian at every step. No record has an error. `make model-ber` runs 1e6 bits at every corner and temperature end, all without error, and an amplitude sweep at tt, in which errors start at 80 mVpp (doc/model_ber.rst).

The logic bench (tests/logic/tb_model_logic.sv) drives the RTL from the model with the tt parameters. Its 31 checks cover frames at 500 and 200 mVpp, test runs, and every logic case of the design review: stray edges after a frame at +20, -20 and -5 mV of offset with an en cycle, false '1' bits in the preamble and the idle line, a corrupted opening run, a test run followed by a frame, and valid kept through en low. The reset test (tests/logic/tb_reset.sv) runs 32 copies of the synthesised netlist in Icarus with the PDK's cell models, with rxc low, high, rising or falling through reset and every state of en, tm and rxd, and finds no unknown output.

The stock OpenROAD flow (python/flow_bench.py, flow/rx_logic.sdc) places and routes rx_logic on sky130hd with rxc at 500 ns and rxd stable 20 ns either side of each rxc edge. It ends with no routing, DRC, antenna, slew, capacitance or fanout violation, 347 cells on 5031 um² of cell area in a core of 8678 um², and a worst setup slack of 17.63 ns (slow corner) and a worst hold slack of 0.206 ns (fast corner), with a 5% derate. The fanout count holds no information, because neither the Liberty nor the constraints set a fanout limit.

The funrx run caught both of its planted faults: a wrong tap of the test-mode checker's generator (tests/faults/prbs_tap_wrong.patch) fails logic_bench, and rx_timer's discharge mirror drawn at a ratio of 2 (tests/faults/timer_mirror_ratio.patch) fails timer_sample_delay, while it moves the model's timer_discharge_s from about 225 to 106 ns at tt. doc/datasheet.md gives the same results as a user guide, with the main curves.

### Drawn core

rx_amp and rx_slicer are drawn by layout/draw_core.py with common-centroid input pairs and dummies, matched loads side by side and guard rings, and the amplifier holds its Miller capacitor and nulling resistor. signoff/core.toml judges each cell alone: zero DRC errors in KLayout and Magic, an LVS match in netgen, and the two rows below with the cell extracted. Both planted faults of that configuration (a via left out of the layout script, and the Miller capacitor at half its length in schematic and layout) are caught. The schematic figures come from `signoff sim signoff/core.toml amp_loop offset --schematic` on the same commit.

| Row | Limit | Corner | Extracted | Schematic |
| --- | --- | --- | --- | --- |
| amp_phase_margin | at least 55° | tt, -40 / 125 °C | 72.6 / 70.0 | 74.1 / 71.3 |
| | | ss, -40 / 125 °C | 76.7 / 74.1 | 78.4 / 75.7 |
| | | ff, -40 / 125 °C | 66.1 / 64.6 | 67.3 / 65.5 |
| hysteresis | at most 8 mV | tt, 30 samples | 2.76 to 6.40 | 2.79 to 6.04 |

| Cell | Area | Size |
| --- | --- | --- |
| rx_amp | 1922 um² | 55.4 x 34.7 um |
| rx_slicer | 1128.4 um² | 37.1 x 30.4 um |

![rx_amp](doc/rx_amp.png)

![rx_slicer](doc/rx_slicer.png)

## Set-up and use

On a fresh machine two commands do all the set-up. Each installs the Python packages it needs first (numpy, scipy, gdstk, matplotlib and pytest) and checks for the tools.

| Command | What it does |
| --- | --- |
| `make sim` | Synthesises the logic and runs the whole receiver on transistors in ngspice: a 64-bit frame through the cable model. `CORNER` (tt, ss or ff, default tt), `VDD` and `T` select the corner. |
| `make test` | Runs the tests (pytest) and `signoff run` on each configuration in signoff/, the tests and the short configurations beside signoff/funrx.toml, then prints their logs and signoff/pending. |

On 8 cores `make test` takes 20 to 30 minutes, depending on how fast the machine runs that day. In two CI runs of the same work, on commits 7750989 and 97cd827, .ci/run took 19 min 43 s and 27 min 8 s, with 127 and 168 CPU-minutes in all.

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
