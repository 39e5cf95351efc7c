Design notes
============

Each entry is a failure met while the first cut was designed, with its cause and the fix. Figures are from the schematic in ngspice, at the corner named.

Bias
----

PMOS source out of headroom
   A pfet_01v8 source of W 2, L 2 needed a VSG of 1.54 V at 10 uA, so its gate had to sit below the OTA's lowest output at ss, 1.62 V, -40 °C. The source was widened to W 40, L 1 (gm/ID 15 to 19) and the OTA pair to W 16, which leaves the pair 0.18 V of VDS against about 0.08 V needed.

fb pulled below ground when en rises
   The start-up kick pulls gate down fast and the 1 pF Miller capacitor dragged fb to -0.78 V for a few ns at ss, -40 °C. No junction was forward biased, but xmsup saw more than the supply between source and gate. The compensation now goes from gate to vdd (see Safe operating area).

Bias starts late in the ramp
   The bias stays off until VDD reaches about 1.1 V at ss, -40 °C, because of the pfet threshold. It then tracks VDD, so the ramp figure of bias_startup (about 9.6 us) is set by the 10 us ramp itself.

Start-up that fires only once
   With the kick transistor removed, the first settle_us of bias_startup still passed, because the supply ramp alone started the bias, but the second one (after an en cycle) printed that the bias never settled. The start-up detector is static, so it fires whenever en rises with fb low.

Timer copy near weak inversion
   Finding R4-1 of the design review: the W 80, L 2 pfet_01v8 pair from the bias source to the timer ran at gm/ID 12 to 19 and gave 1.1% sigma of current at tt, most of the timer's 1.2%. A pfet_01v8 needs about 1.2 V of VSG at 10 uA at ss, -40 °C even at W 80, L 2, so an OTA that cannot pull its gate below about 0.45 V leaves it no room for strong inversion. The source and the timer's copy are now pfet_01v8_lvt at W 45, L 18 in four fingers (gm/ID 6.5 at ss, -40 °C, gate at 0.6 V), 0.25% sigma of delay from this pair alone. A Monte Carlo of the kit's devices read sigma(Vt)·sqrt(WL) of 6.2 mV·um for pfet_01v8, 7.9 for pfet_01v8_lvt, 3.6 for nfet_01v8 and 5.4 for nfet_01v8_lvt. Their junction areas are those of four fingers (finding R4-11), where the old W 80 devices carried those of one.

Mirror outputs below vss when en rises
   With every copy at W 45, L 18, the charge that forms the mirrors' channels as gate falls came partly from their drains while the diodes they feed were still off. ib_slc reached -0.28 V, and ib_tmr -57 mV, which put 1.95 V from the ramp to xmn_dis's gate (tt, 125 °C, order 4). The amplifier's, slicer's and OTA's copies need no match to the source, so they take its W/L at L 8, within 0.5% of its current at every corner, and a switch on kick holds ib_tmr at vss until the start-up ends. Holding ib_amp the same way failed, because rx_amp then had no bias when kick released sum, and a node in it went 169 mV below vss.

Start-up kick between fb and sum
   The larger source drew its forming channel's charge from fb, which reached -137 mV at ff, -40 °C with the L 2 kick nfet (about 35 uA). A weaker kick (L 3, L 4 or more MIM on gate) ended later in a joint power-up at ss, while mid still held the cable ramp's charge, and sum rose to vdd plus the clamp's drop (up to 1.82 V). The kick current is now set by an 80 kOhm res_high_po above the switches, so it follows the gate voltage rather than its square. fb stays above -67 mV and sum within 53 mV of the supply. Note that sum's level at the release still depends on how long after the cable ramp the kick ends, so a cable ramp much slower than the stress bench's 10 us is not covered.

Second pole of the bias loop at fb
   An OTA pair of W 32, L 2, taken for offset, put its gate capacitance on fb, where with Rb it made a pole near 4 MHz, and the phase margin fell to 50.8° at ff, -40 °C. The pair is back at W 16, L 1, and the compensation is three MIM units of 30 um (5.5 pF) from gate to vdd. The margin is 60.6 to 75.1° over the corners and both temperature ends.

Data path
---------

Amplifier loads out of headroom
   pfet_01v8 diodes need 1.2 to 1.4 V of VSG at ss, cold, so 4/1 loads left the amplifier's pair about 0.14 V of VDS at 1.62 V, -40 °C. The loads became 24/1.5 and the output PMOS runs at the same current density.

Operating point lost with multi-finger devices
   Writing the MOSFETs with nf from 2 to 8 gave a nan operating point. The cause was not found, so every device uses nf=1.

Slow slicer
   The first slicer took 21 to 32 ns, because the latched side of the cross-coupled load swings about 0.6 V on large PMOS at 2.5 uA. The tail was doubled to 20 uA, the loads got 1 um lengths and the gain-stage mirror was halved, which gives 14 to 18 ns.

Hysteresis twice the target
   A cross-coupled ratio of 1.10 gave 7.3 mV of input-referred hysteresis against 4 mV. The slow triangle and the slicer's own delay add about 3.5 mV, so the ratio was cut to 1.03 (4.3 mV at tt).

Static hysteresis
   Finding R4-12 of the design review: the hysteresis row reads the width between rxd's edges on the offset bench's triangle, which rises at about 24 mV/us at aout, so it holds the slicer's delay times that slope. benches/slicer_static.sp ramps aout at 0.02 mV/us past vref and reads rxd's trip points. At tt the static width is 0.016 mV at aout, 0.010 mV input-referred, against 2.8 to 6.4 mV input-referred from the offset bench's 30 samples. It reads 0.009 mV at ss, 1.62 V, -40 °C and 0.012 mV at ff, 1.98 V, 125 °C. The cross-coupled ratio of 1.03 therefore leaves almost no static hysteresis, and the row's figure is nearly all delay. The limit is a maximum, so the row stays as it is. The slicer's behaviour on an idle line is covered by the logic's framing, not by hysteresis.

Slew against phase margin
   With a 0.45 pF Miller capacitor the falling slew at ss, -40 °C was 36 V/us. A smaller capacitor took the ff phase margin to 62°, so the nulling resistor went from 5.6 to 10 kOhm, which puts the left-half-plane zero near 50 MHz and brings ff back to 70.5°.

Coupling capacitor size
   Rin and Rf are 40 and 60 kOhm, to keep their noise and the pole at the summing node low, so Cc must be about 150 pF for a 6 us time constant. That is about 77,000 um² of MIM. Area is reported and is not a limit, but the cell is the largest in the receiver.

Resistor bodies on the virtual ground
   rx_input first had no vss port and tied its poly bodies to the summing node. The cell now has a vss port, and the bodies and wire estimates go to it.

vref is a high-impedance node
   vref is about 100 kOhm, and with the first 2.5 pF to each rail the slicer coupled aout into vref near its trip point, so the closed-loop gain peaked at 1.67 near 1 MHz (tt, 125 °C) and the offset bench's gain at 1 MHz read 1.59. The decoupling is now 10 pF to each rail, which gives 1.51 at 1 MHz. The cost is a slower vref after en rises (about 1 us time constant), so the bias now settles 4.5 to 7.7 us after en instead of 1 to 2 us.

Offset referred by the in-band gain
   The triangle's own gain is 1.40, lowered by the 26 kHz coupling corner, and referred by it 5 mV in series with the amplifier's input read 3.5 mV instead of 3.3 mV. The bench now refers the trip midpoint by the gain at 1 MHz from a small-signal run at the end of the same sample, and the check in tests/test_offset_method.py reads a shift of 3.19 mV against 3.33 mV.

Clock recovery
--------------

Kit delay cells too short
   A dlygate4sd3_1 delays only about 0.36 ns at tt, so an 8 ns reset pulse would need about 25 of them. The one-shot uses a res_high_po and MIM delay instead, so its width follows the same RC corners as Rb·Ct.

Slow first comparator
   With the ramp on the mirror's diode side and a pfet gain stage, the comparator took 18.6 ns, because stage 1 rested near VDD and had to fall about 0.9 V on a current that grows from zero at the crossing. Swapping the inputs holds stage 1 near the tail until the crossing.

False trip at ff, 125 °C
   With the trip nfet's source on vss, rxc rose 73 ns after every rxd edge, because stage 1's rest level was above the lvt threshold there. The trip nfet's source moved to the tail, which costs speed (10 to 15 ns).

Current while disabled
   A clamp nfet on stage 1 made a 48 uA path with en low. It was removed, and a header pfet and a tail pull-down act on en instead.

Comparator mismatch
   With W 1, L 0.5 loads the delay sigma was 2.1 ns. W 2, L 2 loads and an L 1.5 pair bring it to about 1.5 ns (8 samples).

Fixed delays over target
   The comparator takes about 11 ns at tt against 5 ns planned, so the fixed delays are about 20 ns against under 18 ns. Ct was re-centred so the sampling window margins are about equal at both ends.

MIM plates past the kit's limit
   Finding R4-2 of the design review: Ct was one plate of 34.6 um a side, the bias compensation 80 um and rx_ref's decoupling 35 um, past the 30 um of the kit's generator (KLayout's capm.6 flags plates over 40 um in both directions). Drawn as legal units, the perimeter term adds about 1.4% to Ct at cap high. Every MIM is now an array of units of at most 30 um in the schematic: Ct is two separate units of 23.085 um, which leaves room for the ramp of the period-locked mode in a 2 x 2 common-centroid array, the compensation three units of 30 um and each decoupling rail six units of 28.5 um.

Discharge mirror kicked by the ramp
   The strong-inversion ramp mirror (W 10, L 20) has a large channel charge and a slow diode (about 60 ns). A ramp left to run down to vss after the trip took xmn_dis into triode, and its channel kicked ib by 27 mV at each reset, so the first bit after an idle line came 8 ns early at tt and every bit about 10% early. The reset switch now also holds Ct at vdd from the rxc edge to the next reset. ib then moves by 0.2 mV, and the first bit matches the rest within 0.15 ns.

Comparator tail above vdd
   With a W 5, L 20 tail, the tail's channel charge pumped the floating tail to 1.97 V while the bias started during a supply ramp (tt, -40 °C, order 1, 610 mV of forward bias). The tail is now W 1.3, L 4.

Ramp lifted after en
   After en rose, the ramp floated with the bias still off, and the comparator's tail, rising by about 1 V, lifted it 97 mV over vdd through the larger pair. An idle latch, set while en is low, now keeps clear high until the first reset that comes once ib is up. Without the ib condition a reset during the bias start-up let xmn_dis's forming channel lift the ramp 45 mV, and without xmp_i5 the idle node floated during such a reset and rst's edge lifted it 117 mV. With en tied high at power-up the latch is not initialised, so one rxc edge can come before the first rxd edge, as in the first design; the framing ignores it.

Divider error counted twice
   A 1% change in one leg of rx_ref's divider moved the sampling delay by 0.94%, because vref sets both the discharge current (vref/Rb) and the ramp's swing (vdd - vref). Each leg is now two units of res_high_po_1p41, and Rb four.

Timer mismatch budget
   From 30 samples at tt, -40 °C with each part's mismatch on alone, the sampling delay's sigma is 0.25% from the PMOS copy, 0.20% from the ramp mirror, 0.18% from the comparator, 0.22% from the bias OTA, 0.12% from the resistors and 0.15% from the rest, 0.56% with all together. The current copy (PMOS and ramp mirror) is 0.32% against 0.4%, and the comparator 0.18% against 0.3%. The same seeds gave 0.33 to 0.57% over the netlist's revisions, because every new instance reshuffles the draws. Ct was then centred so that mean + 3 sigma at ss, 125 °C and mean - 3 sigma at ff, -40 °C lie 9.0 and 9.9 ns inside the 165 to 335 ns window.

Timer bench and latch states
   The timer's latches can take either state at the operating point. In one sample at ff, 125 °C rxc rose at 0.43 us, before the first rxd edge, and the bench paired the wrong edges. Each bit is now measured to the first rxc edge after its own rxd edge, and the first bit comes at 1 us. Four bits take about 2.1 s a sample against 7.6 s for eight bits before.

Benches
-------

gnd is ground in ngspice
   The PWL sources were written as subcircuits with a port named gnd, which ngspice takes as node 0, so the cable's 3 V level vanished and the probe end saw only the modulation. The ports are now named base and ground.

Lumped cable held the time step
   The ten-section LC ladder rings near its cutoff, about 290 MHz, after every edge, and the ringing decays slowly because it never reaches the matched source. The time step stayed near 0.4 ns for the whole run (26,500 points for 10 us of rx_afe). A 200 Ohm resistor across each 55 nH inductor damps it and cuts the points to about 4,600, while the probe-end edges move by under 0.1 ns.

Slow transistor-level logic
   Each time point of the 223-cell logic costs about 0.1 s in ngspice, so a 5 us run of rx_top at ss, 1.62 V, -40 °C took 10 min 42 s with the undamped cable. With the damped cable, ``.options bypass=1`` (which halves the cost of a time point) and KLU, the same 5 us run took 1 min 17 s, and the whole 54 us decode run at tt took 17 min 43 s. The rx_top benches now co-simulate the logic in Icarus (next entry), so this cost is left only in decode's logic-current run.

Logic state lost in the whole-receiver transient
   With the logic as kit cells on transistors, decode read 64 bit errors and testmode never raised pass at tt, although rxd and rxc were right. ngspice stepped over the rxc edges (a 7.8 ns step from 0 to 1.77 V was measured at tt), so the flip-flops switched inside one Newton step and some settled in the wrong state. Neither method=gear, trtol=1, chgtol=1e-16, newtrunc, a 1 ns maximum step nor dropping bypass cured it. rx_top therefore runs the synthesised netlist in Icarus, with the kit's Verilog models, as a d_cosim instance in the same ngspice run. The bridges read rxc, rxd_late and the control pins at vdd/2 and drive the outputs from 0 to vdd, and the input-pin capacitance from the tt Liberty stands on the bridged nets. At tt decode then reads no bit error, and testmode reads an error count of 0 with pass high at tt, ss_n40C_1v62 and ff_125C_1v98. Because ngspice no longer sees the logic's supply current, decode adds it from a run of the same netlist on kit cells, driven by the decode run's own waveforms, over the busiest 10 us of the frame. That run must end the window in the state that Icarus gave, or the bench fails. At tt a testmode run takes about 3 minutes and decode about 14, of which 9 are the run on kit cells.

Second clock edge at reltol 1e-3
   In the co-simulated decode at tt with reltol=1e-3, rxc rose, fell 5 ns later and rose again 4 ns after that in bits 46 and 50, so the register shifted twice in each and 28 bits were wrong. At reltol=1e-4 every bit had one rxc edge and decode read no error, at 112,000 time points instead of 50,000. The rx_top benches set reltol=1e-4 in their own options.

Logic-current run as the longest job
   In the sign-off run of commit 82163e1 on 8 cores, decode took 26.5 minutes, 8.5 for the co-simulated frame and 18 for the logic on kit cells from 0 to the end of the busiest window (39.5 to 49.5 us), while every other bench shared the machine. That set the run's 29 minutes. A first attempt replayed the edges before the window eight times faster, in the same order, with the window and 1 us ahead of it in real time. The logic ended the window in the state that Icarus gave and drew the same 3.56 uA, but the run took 15.7 minutes, so the cost follows the edges and not the length of the run, and the change was not kept.
   The run on kit cells now starts 1 to 1.5 us ahead of the window, in a low phase of rxc. There the clock gate's latch and every master latch are transparent, so only the flip-flops' slave latches hold state. A separate Icarus run of the same netlist, replayed from the decode run's own input edges, gives each flip-flop's state at that point, and .ic sets each slave latch's storage node and its complement. On the run folder of commit 82163e1 this ended the window in the state that Icarus gave, with 3.5606 uA against 3.5602 uA from the full run, in 9.7 minutes while another CI job shared the machine. make test also runs pytest and signoff/core.toml beside signoff/funrx.toml.

Time-outs of the whole-receiver benches
   In the CI run of commit df0caa3 the machine ran slower than in the runs before it (233 CPU-minutes against 150 to 180 for the same work). The testmode runs at ss, 125 °C and ff, -40 °C, which signoff queues last, had not finished after their 15-minute time-out, which had been set when such a run took 8 to 10 minutes. Those four rows gave no value and the configuration failed. The time-outs of testmode and startup are now 40 minutes and that of startup_en 30 minutes, about four times a normal run, so only a hung simulation reaches them.

Output loads on ideal drivers
   In rx_top's benches each of the logic's 68 outputs (cfg, valid, pass and err) carried a kit inverter, although those outputs come from dac_bridges that no load can slow. The 136 transistors doubled the cost of every time point. On the decode deck of commit df0caa3 at tt at reltol=1e-4, with three runs side by side on 8 cores, the co-simulated frame took 7.9 minutes with the inverters and 3.8 minutes with 2.3 fF capacitors in their place (the input capacitance of inv_1 in the tt Liberty). Both runs took 147,000 time points, read no bit error and 151.3 uA, and no rxc edge moved by more than 0.12 ns. rxd and rxc, which rx_afe drives, keep their kit inverters. The logic's run on kit cells keeps an inverter on every output, because there the outputs come from transistors and their load is part of the logic's current.

   That run now lets its step grow to 50 ns between the input edges, where the logic is static. On the same run folder, with the two runs side by side, it took 3.4 minutes instead of 4.1, ended the window in the same state and read 3.5602 uA against 3.5606 uA.

Device bypass in the front-end benches
   bypass=1 skips the evaluation of a device whose terminal voltages have not moved. It was first checked only on the timing bench at ss and tt, -40 °C, where it moved every figure by under 0.4 ns, and was kept in timing and startup_en. Finding R4-4 of the design review showed that at ff, 1.98 V, -40 °C it took five opening bits' rxd edges (one without it), read the cable-to-rxd delay up to 51 ns against 21 ns and the guard 11 ns high. timing and startup_en now run without bypass, at trtol=1.

   The rx_top benches (decode, testmode, startup) ran with klu, bypass=1 and reltol=1e-4. testmode, which writes rxc and rxd_late for this purpose, was run at each corner and both temperature ends with and without bypass, both with klu and reltol=1e-4, with the core extracted. Times are wall-clock with up to three runs and other jobs sharing the machine.

   .. list-table::
      :header-rows: 1

      * - Point
        - pass and errors, with and without bypass
        - rxc edges
        - Largest rxc edge difference
        - Run, with and without bypass
      * - tt, -40 °C
        - 1/0, 1/0
        - 94, 94
        - 0.05 ns (bit 0 sampled differently)
        - 164 s, 205 s
      * - tt, 125 °C
        - 1/0, 1/0
        - 93, 93
        - 0.03 ns
        - 162 s, 203 s
      * - ss, -40 °C
        - 1/0, 1/0
        - 93, 93
        - 0.04 ns
        - 166 s, 202 s
      * - ss, 125 °C
        - 1/0, 1/0
        - 93, 93
        - 0.08 ns
        - 154 s, 193 s
      * - ff, -40 °C
        - 1/0, 1/0
        - 91, 94
        - 36.1 ns (bit 5), 0.39 ns from bit 40
        - 165 s, 218 s
      * - ff, 125 °C
        - 1/0, 1/0
        - 93, 93
        - 0.03 ns
        - 161 s, 214 s

   At ff, -40 °C bypass gave two rxc edges during power-up and none in the first five bits, and the next edges came up to 36 ns late. At tt, -40 °C rxd_late fell within 0.1 ns of the first rxc edge, so the logic read bit 0 as '1' with bypass and '0' without it (that bit decides nothing, because the logic arms after eight '0' bits). pass and the error count agreed at every point, but the edges did not, so bypass is out of decode, testmode and startup. It is also out of the logic-current run, whose end state is compared with the co-simulation. Without bypass, decode at tt reads no bit error, startup passes at tt at 27 and 125 °C, and testmode passes at all six points.

Mismatch rows at the typical corner only
   The first sign-off run with timer_sample_delay and timer_sample_sigma at both temperature ends ran their 30 samples at tt alone, although each bench run with --corner had given figures at ss and ff. signoff runs a row's samples at the typical corner unless the row names its corners, so both rows now list all three. A run of the timer bench then took 180 samples in 12 CPU-minutes.

Co-simulated decode and KLU
   With an intermediate rx_ref of four units a leg, decode at tt stopped with "Timestep too small" at 13.125 us, a breakpoint of the data source, under klu and bypass=1. The sparse solver passed, and so did the same netlist with one wire estimate changed from 2 to 3 fF, so the stop came from the solver and not from the circuit. The final netlist passes decode, testmode, startup and startup_en, and the rx_top benches no longer use bypass.

Unknown register after reset in Icarus
   The clock gate of rx_shift is a dlclkp latch with no reset. In decode the receiver's operating point holds rxc high, so the latch never opens before rst_n is released at 0.5 us, and the kit's Verilog models then make cfg unknown from its first bits (all 64 by 0.6 us) until the frame shifts known bits in. Silicon cannot clock the register there, because the gated clock can only rise after rxc has fallen and the latch has taken the idle enable. decode reads cfg only after the frame, so it is not affected, but a reset test in Icarus with rxc high at reset would find unknown outputs. A clock gate that reset clears, or a reset test that first lets rxc fall, avoids this.

Clock gate held by reset
   The reset test of the synthesised netlist (tests/logic/tb_reset.sv, Icarus with the kit's models) counted 1064 unknown output bits over its ten checks, all in the cases where rxc stayed high from power-up through reset. The kit's flip-flop keeps its state when reset is released only while its clock is known. With the gated clock unknown, cfg[0] went unknown at the release whenever rxd was high, and every later change at a bit's input carried the unknown one bit further, so all 64 bits were unknown 64 ns later (the models give each cell 1 ns). With rxd low at the release, the unknown entered at rxd's next change, and it stayed until a frame shifted it out.

   rst_n now also gates the clock of the dlclkp (one and2 from rxc). The latch is transparent while reset is low and takes the idle enable, so the gated clock is low when rst_n rises, whatever rxc does. The 64 register bits keep the clock gate and have no enable muxes. The reset test now counts no unknown output, the logic bench passes all 31 checks around the model with parameters from block runs on the schematic at tt, and testmode on the schematic at tt reads an error count of 0 with pass high. The and2 delays the latch's closing edge by about 0.08 ns in the tt Liberty, which comes off the hold margin of the gate's enable. By the same tables that margin was about 0.15 ns before the change (0.28 ns from clock to output of the framing flip-flop against a 0.13 ns hold time). A frame through the new netlist on kit cells in ngspice at tt, with 1 ns rxc edges and no wiring, left the register holding the sent word with valid high, so the start bit was not taken and the last bit was.

Power-domain cells in the synthesised logic
   abc first mapped two gates onto sky130_fd_sc_hd__lpflow_inputiso1p_1 and lpflow_isobufsrc_1, which are isolation cells of the low-power flow and have no place in a single-supply block. Synthesis now excludes the lpflow cells from dfflibmap and abc.

Opening bit after rest
   The timing bench starts from an operating point in which the slicer rests at its threshold, so rxd can already be high and the first bit gives no edge. The logic arms only after eight '0' bits, so the timing measurement skips up to eight opening bits without an rxd edge and fails on any later bit without one.

Sizing tables and source-coupled pairs
   The gm/ID tables are taken with the body at the source. Pairs whose source sits above the body (the bias OTA's pair by 0.41 V) read a different gm/ID at the same current density, so their target rows give the table figure and name the figure the circuit reads.

Guard on the opening bits
   The first timing run with the guard printed on every bit read 11.3 ns on the first bit at tt, 125 °C, against the 20 ns of the guard row. That bit follows the bench's rest state, in which the AC-coupled input sits on the threshold, so its rxd pulse is stretched up to the sampling edge. The guard then grew to 57 ns on the second bit and over 100 ns by the ninth. The logic arms only after eight '0' bits and the preamble has 32, so the opening bits decide nothing, and the guard is now taken from the ninth bit on. The sampling delay and the cable-to-rxd delay are still judged on every bit.

Long runs in the timing pattern
   Finding R4-3 of the design review: the timing pattern held at most five '1' bits in a row, while a long run of '1' bits moves the running mean that the slicer's threshold follows, so rxd rises later and falls earlier. The pattern is now 32 '0' bits, 32 mixed bits, a run of 32 '1' bits and a run of 32 '0' bits (128 bits, run to 65.2 us), and every timing row judges every bit. At ss, 1.62 V, 125 °C the cable-to-rxd delay climbs from 32.0 to 38.4 ns in the mixed bits to 49.2 ns after the ones, and the least guard to rxd falls from 55.3 ns to 36.1 ns at the last '1'. At tt and ff the ones are not the worst case, because there the sampling edge sits farther from a '1' falling edge.

Guard at rxd_late
   Finding R4-5 of the design review: the logic samples rxd_late, which rx_edge delays from rxd by 4.7 ns (ff, 1.98 V, -40 °C) to 10.4 ns (ss, 1.62 V, 125 °C), while the guard was measured to rxd. sample_guard now measures from each rxc rising edge to the nearest rxd_late falling edge, and the guard to rxd is printed as guard_rxd_ns for information. The lag shortens the guard of a '0', whose falling edge comes before rxc, and lengthens that of a '1'. At ff, -40 °C the least guard drops to 29.4 ns against 34.1 ns to rxd, on the first judged '0'. At ss, 125 °C it rises to 46.5 ns against 36.1 ns, at the end of the ones. python/post.py fails the run unless each rxd falling edge from the ninth bit on has exactly one rxd_late falling edge within 50 ns.

Time step of the decision benches
   Finding R3-6 of the design review: at reltol=1e-3 and ngspice's default trtol of 7, rx_timer's clear latch flipped inside one 1 ns step in three of 36 front-end runs at the cold corners, so rxc rose 5 to 11 ns after an rxd edge and a '0' read as '1'. Every bench that judges bits or edges (timing, timer, offset, startup_en) now runs with ``.options trtol=1``, and the co-simulated rx_top benches get trtol=1 from XSPICE. The timing bench at ss, 1.62 V, -40 °C was run once at reltol=1e-3 and once at reltol=1e-4, both at trtol=1. Over all 63 bits the largest change was 0.12 ns in the sampling delay, 0.07 ns from cable to rxd, 0.12 ns in the guard and 0.18 ns from the probe-end edge, so reltol stays at 1e-3.

Simulator settings against CI time
   The CI run of commit e50fa3a took 161 minutes, and the CI run after the session, on the same circuits and benches, was stopped at 120. To look for a cheaper setting, the testmode deck of that run at tt was cut to 12 us and run on its own. At the bench's settings (reltol=1e-4, klu, and trtol=1, which XSPICE sets for the d_cosim instance) it took 95,380 Newton iterations. A run with a 0.25 ns step limit moved no edge of rxc or rxd_late by more than 0.05 ns, so these settings are converged. Each looser setting moved rxc, and none that kept the edges saved much:

   .. list-table::
      :header-rows: 1

      * - Setting
        - Iterations
        - Largest move of an rxc rising edge
      * - trtol=7 (set xtrtol=7)
        - 51,072
        - 7.6 ns early, 5 to 8 ns on 21 of 22 bits
      * - reltol=1e-3
        - 44,279
        - 11.1 ns early, 4 ns or more on every bit
      * - reltol=1e-3 and trtol=7
        - 20,052
        - 11.1 ns early
      * - method=gear and trtol=7
        - 74,036
        - 0.4 ns
      * - method=gear, reltol=1e-3
        - 64,182
        - 4.1 ns early on one bit
      * - method=gear, reltol=2e-4 and trtol=7
        - 54,946
        - 8.0 ns early
      * - chgtol=1e-16, reltol=1e-3
        - 86,288
        - 0.2 ns
      * - chgtol=1e-16 and trtol=7
        - 101,896
        - 0.1 ns
      * - chgtol=1e-16, reltol=1e-3 and trtol=7
        - 25,201
        - 11.1 ns early

   Where rxc came early, rx_timer's clear latch took the set state inside one step. In the trtol=7 run, held_n fell from 1.8 V to 0.03 V between two time points 0.87 ns apart, while trip stayed within 6 mV of ground and stage2 above 1.79 V. This is the flip of the entry above. The settings that avoided it saved at most 22% of the iterations (method=gear and trtol=7, with edges moved by up to 0.4 ns), so every bench keeps its settings. With rx_lock taken out of the same deck the run took 93,738 iterations at about half the time per iteration, so rx_lock adds to the cost of each time point and not to their number.

   The timing bench's settings (reltol=1e-3, trtol=1 and a 1 ns step limit) were also tried on the co-simulated benches. On the same 12 us deck they took 60,934 iterations and moved no edge by more than 0.16 ns. Whole testmode runs with them read no error and pass high at tt, 125 °C and at both temperature ends of ss and ff, and decode at tt read no bit error and 157.83 uA, but the testmode run at tt, -40 °C stopped with "Timestep too small" at 30.9 us. The co-simulated benches therefore keep reltol=1e-4 and their 10 ns limit.

   What changed instead is the faults stage, which runs after every spec row and took 1383 s in the CI run of commit e50fa3a, most of it re-running lock_block at six points. Each planted fault now names a short row that catches it (the RTL testbench for the logic fault, and a new row on the difference between ramp A and ramp B for both timer faults). In the CI run of commit d731ad5 the faults stage took 64 s and the whole run 77 minutes. The same testmode run at tt took 1488 s in the run of e50fa3a and 788 s in that of d731ad5, so the load of the machine moved the CI time by more than this change did.

Layout
------

Cut rows off the grid
   The first drawn rx_amp and rx_slicer failed licon.2 (0.17 um) and mcon spacing (0.19 um) in both KLayout and Magic. Each cut of a row was centred and then rounded to the 5 nm grid on its own, so the pitch alternated between 0.355 and 0.365 um and some cuts stood 0.185 um apart. The script now rounds the first cut only and steps by the exact pitch.

Wire estimates in the LVS netlist
   LVS refused both schematics because the estimated wire capacitors (cw_*) are ideal elements with nothing drawn for them. The drawn cells no longer carry wire estimates, because every bench now simulates them extracted, and the extraction brings the real wiring capacitance (about 174 fF in rx_amp and 125 fF in rx_slicer).

Gate contact of the ABBA pair at L 1
   With 0.29 um of diffusion between gates, the inner gate of the slicer's pair had no contact place at least 0.8 um from the middle drain's riser and 0.55 um from every column, and the script stopped. The script now widens the diffusion between the pair's gates until the contact fits (0.4 um in the slicer, 0.29 um kept in the amplifier).

Diffusion-edge stress of the ABBA pairs
   Finding R4-7 of the design review: the first core drew each input pair as one diffusion strip with the A fingers at its ends and the dummies on separate islands, so by the kit's LOD parameters the outer fingers needed 3.4 mV (rx_amp) and 4.4 mV (rx_slicer) more gate voltage than the inner ones, and Magic's extraction, which carries no sa or sb, could not show it. Every matched pair of both cells (the input pairs, the loads, and the slicer's cross-coupled loads, gain stage and its mirror) is now a quad of two mirrored strips, [dummy A A B B dummy] over [dummy B B A A dummy], so both sides have the same set of sa and sb, equal drain areas and one centroid. The dummies of the input pairs have their source and drain on the tail, so netgen keeps them, and they stand in both schematics (xmdum1 to xmdum4). benches/lod_pairs.sp simulates every finger with its drawn sa and sb and reads 0 mV for all seven pairs. Fed the first core's geometry, the same bench reads 3.43 mV for rx_amp's pair, and 5.24 mV for the slicer's with an assumed 0.29 um between its gates.

sa and sb in metres
   The first LOD run read an 11 mV shift for a symmetric pair. The kit's models set scale=1u, which scales sa and sb as well as w and l, so sa written as 0.29e-6 became 0.29 pm. The layout scripts now write sa and sb in um.

LOD bench refused
   signoff refused a deck that instantiates none of the configuration's cells. lod_pairs now instantiates rx_amp and rx_slicer at their balanced point (the amplifier as a follower of vdd/2, the slicer with both inputs at vref) and takes each pair's source and drain voltages from them, so the extracted cells set the operating point in a sign-off run. A pair drawn right reads 0 up to rounding (about 1e-9 mV), which the bench lists under as_printed so that it is not taken for a lost unit prefix.

Ports inside the cells
   Finding R4-8 of the design review: inp and inn of both cells were met3 pads inside the routing channel, fenced by met3 tracks and met4 risers. Every port now ends on metal at the cell's edge, and the inputs run as met3 lines at the pair's centre plus and minus 1.2 um to the lower edge. The first redraw left the labels 0.45 um inside the cell because the buses ran 0.25 um past their labelled end, and the buses now end at the cell's bounding box.

Slicer output stage in the pair's ring
   Finding R4-9 of the design review: rx_slicer's output inverter sat inside the input pair's tap ring and the latch's n-well. It now has its own p-tap ring and its own n-well with its ring. Moving it under the PMOS row first put its output line 0.585 um from a load line, under the 0.7 um met3 pitch, which the script's own net check found before DRC, and the inverter's ring moved 0.2 um.

Miller strap missed by a shorter plate
   Finding R4-6 of the design review: the planted fault that halves rx_amp's Miller capacitor was caught by an open circuit, because the shortened plate missed the nulling resistor's met3 strap. The capacitor now keeps its lower-left corner fixed and the strap meets the plate's left edge 0.5 um above that corner, with the top-plate tab drawn from the plate's actual top edge, so the branch connects at any size. The halved copy passes DRC and LVS, and its extracted phase margin reads 35.2 to 48.5 degrees over the corners and temperature ends.

Enable feedthrough in the redrawn core
   The first sign-off run with the redrawn core missed soa_overvoltage at ss, 1.62 V, -40 °C, order 4: 129.6 mV between gate and source of rx_slicer's xmoff when en rose. The redraw had put the en and enb buses side by side in the channel and their met3 risers 1 um apart over 10 um, and the extraction held 1.97 fF from en to enb in the slicer (1.82 fF in the amplifier), against 0.85 fF in the first core. Moving the en bus to the far side of the channel lowered it to 1.84 fF and the overshoot to 115 mV. Putting a supply strap between en and enb over the inverter was refused by the script's own spacing check, because the first strap level of every strip carries the supply rail. The slicer's xmenn is now W 2.52, six times the minimum, which pulls enb down before the edge's charge can lift it. The largest overvoltage of the stress bench is then 67.3 mV (ff, 1.98 V, 125 °C, order 4), and the slicer's enb no longer leads.

Small MIM plates
   A MIM plate under about 1.1 um on a side leaves no room for a via3, so the MIM primitive refuses such a plate.

Safe operating area
-------------------

The stress bench ramps vdd, the cable and en in four orders and judges every 1.8 V MOSFET of rx_afe, as simulated, with python/soa.py. Figures of the first cut and of the steps taken before the core was drawn are from the schematic. The figures of the final circuit are from ngspice with rx_amp and rx_slicer extracted. Orders follow the numbering of the bench (1 all together, 2 cable 20 us ahead with en following vdd, 3 cable 20 us ahead with en low, 4 en raised 5 us after both).

Input network lifted by the cable ramp
   With en low while vdd and the cable ramped, Cc drove its ramp current through Rin and Rf into aout, which nothing drove. On the first cut at tt sum reached 2.73 V and aout 2.45 V in order 4, so xm1 of rx_amp saw 927 mV over the supply between gate and body and xm6's drain was forward biased by 654 mV with vdd up. vref cannot hold the network, because the divider is off while en is low. rx_input now holds sum at vss with an nfet of W 4, L 0.5 while en is low. The switch sits on sum and not on mid, because in order 1 the ramp outruns the amplifier once its bias has started and mid then rides up to 2.3 V (tt), which no MOSFET may see.

Output released before the amplifier has bias
   A hold released by en alone let sum and aout jump to mid's residual level (0.64 V) while rx_amp had no bias, and the Miller capacitor lifted d2 to 2.06 V, 259 mV over the supply (tt, order 4). A second switch on the bias start-up signal kick keeps sum held until fb passes about 0.5 V, and d2 now stays within 10 mV of the supply.

Clamp while vdd is down
   Before vdd reaches a threshold no switch has gate drive, and the network rose until xm6's drain junction conducted (706 mV at tt in orders 2 and 3). An lvt diode from sum into vdd with its body on vss still clamped 0.66 V above a rising vdd at ss, -40 °C (664 mV on xm6 in order 1), because of the body effect. Its body now sits on sum in an isolated p-well, so it clamps at 0.52 V with 45 uA at ss, -40 °C. The worst forward bias while vdd ramps is now 516 mV (ss, -40 °C, orders 2 and 3), against 600 mV.

Compensation moved off fb
   With the Miller capacitor from gate to fb, each rising en dragged fb to -0.74 V at tt (order 4). The bias is now compensated by 13 pF (80 by 80 um) from gate to vdd, which makes gate the dominant pole and leaves no path from the kick into fb. fb stays above -27 mV at every corner and both temperature ends. A 10 pF capacitor left 55.0° of phase margin at ff, -40 °C. With 13 pF the bias loop has 61.0 to 79.6° and bias_startup settles within 9.2 to 9.5 us of the ramp and 4.5 to 7.8 us of en.

Mirror outputs pulled below ground at en
   While gate falls by a threshold after en rises, the amplifier's and slicer's bias diodes float at zero current, and the gate-drain overlap of the W 40 mirrors pulled ib_slc to -115 mV at ff, -40 °C on the schematic (-94 mV with the slicer extracted, -92 mV at tt on the first cut). 200 fF of MIM on ib_slc and ib_amp holds both above -20 mV.

Cost to the data amplifier
   The switches and the clamp add about 40 fF to sum. The amplifier's phase margin on the schematic is now 65.6 to 78.4° (68.9 to 81.6° before), and 64.6 to 76.7° with rx_amp and rx_slicer extracted. With the core extracted, the coupling time constant at tt is 5.39 and 5.87 us at -40 and 125 °C, startup_en reads first_bit_ok 1 at all three corners, and startup reads 1 at tt.

startup_en at the default trtol
   After this change startup_en read first_bit_ok 0 at tt, because rxc rose 7 ns after rxd on 12 of 93 bits. This is the clear-latch case of the timing bench. The bench now runs at trtol=1 like the other decision benches, and each of the 93 bits then gives one clock edge 169 to 238 ns after rxd.

Trapezoidal ringing read as overvoltage
   With the default trapezoidal integration the stress bench read rx_timer's clear_stack at -1.06 V for 6 ns at tt. Gear integration gives no such dip, so the stress bench runs with method=gear.

Latch nodes of rx_timer above vdd
   The stacked nodes of rx_timer's nor latch (held_stack, held_n_stack) rose above vdd at the latch's first events after en rose or the supply ramp ended, up to 407 mV at tt, -40 °C in order 4, which forward-biased their p+ junctions into the n-well. The rise stayed with reltol=1e-4 and a 0.5 ns step. It happened when the upper pfet of a stack turned off while the lower one was already off. The gate edge and the channel charge of that pfet then lifted the node, which floated until it leaked away, for microseconds at -40 °C. Each stacked node now has an lvt nfet of W 0.84 to vss, driven by the gate of the pfet above it, so the node is held low whenever that pfet is off. With a minimum regular nfet the node still rose 134 mV over the supply on the clear edge (ss, -40 °C, order 4), because the nfet conducted only after the pfet had let go. In the held_n nor, xmp_q4 (gate held) now sits on the vdd side. With trip there, the stack swung at every set and pulled held 118 mV below vss in the timer bench at tt. The clear nor's stack stays within 10 mV of the supply in every order and is unchanged.

Comparator stage1 at the ramp reset
   With the latch nodes held, stage1 of the timer's comparator rose 130 to 150 mV over vdd at the first reset in order 4, and 144 to 208 mV at every reset of the timer bench (ss, tt and ff at -40 °C, every node saved). Before a reset the ramp is below vref, so stage1 rests at the supply. The ramp's reset edge of about 1.6 V in 1 ns then reaches it through xmn_inp and, as the tail follows the ramp, through xmn_gain. A transmission gate (xmn_tie, xmp_tie) now ties stage1 to the tail during clear, which is where stage1 rests once the ramp is above vref. An nfet alone did not hold it, because the tail follows the ramp's edge up to about 0.9 V. The sampling delay grows by about 1 ns. In the same timer bench no node of rx_timer now leaves the rails by more than 92 mV.

Enable inverters of the drawn core
   rx_slicer's enb overshot the supply by 126 mV at the kit buffer's en edge (ss, -40 °C, order 4), and rx_amp's by 113 mV. The extracted netlists held 1.7 fF from en to enb in the slicer and 1.5 fF in the amplifier, where their tracks and risers ran side by side, against about 7 fF on enb. The drawing now places en and enb at opposite ends of the routing channel, which leaves 0.85 fF in each cell. The slicer's xmenn is also three times the minimum width (W 1.26), so it discharges enb before the edge's charge can lift it. enb now peaks 40 mV over the supply in the slicer (ff, -40 °C) and 75 mV in the amplifier (ss, -40 °C), whose enable inverter is unchanged.

Result
   In the stress bench with rx_amp and rx_slicer extracted, the largest overvoltage and the largest forward bias with vdd up are both 75 mV (rx_amp's enb, ss, -40 °C, order 4), and the largest forward bias while vdd ramps is 519 mV (the input clamp, ss, -40 °C, orders 2 and 3).

Timer spread over mismatch
   The first 30-sample run of the timer bench at tt gave a sampling-delay sigma of 4.71 ns, against the plan's budget of 2 ns for the mirror and comparator. Mean plus or minus 3 sigma added to the corner extremes (176 to 320 ns) then reached 162 ns, under the specification's 165 ns. The 1:1 PMOS mirror from the bias source to the timer (W 40, L 1) was the largest part, about 3.9 ns by the change below. Every PMOS of the bias mirror is now at L 2 with twice the width, four times the area at the same W/L, which gives 3.31 ns. The remaining spread, about 2.7 ns, is left in the comparator, the ramp mirror and the reference.

Crossed corners
---------------

Coupling time constant with res and cap low at ss
   The crossed corner of ss transistors with res and cap low at 1.62 V, -40 °C read a coupling time constant of 3.92 us, under the specification's 4 us, while the locked corners read at least 4.2 us. The measured time constant runs about 10% below Rin·Cc, and it was lower at ss than at ff with the same passives (4.20 us). Cc went from 86 to 100 MIM units (about 175 pF), which gives 4.56 us there, with 8.5% droop.

Sampling delay at ff with res and cap high
   At ff, 1.98 V, 125 °C with res and cap high the sampling delay read 338 to 340 ns, past the specification's 335 ns, and startup_en's first bit failed there for the same reason. The plan's budget puts that crossing near 311 ns. The L 0.15 reset switch leaked about 4% of the discharge current at ff and 125 °C. A switch of W 80 and L 0.5 made it worse (339 to 343 ns), because its larger overlap lifts the ramp above vdd as it opens. W 40 at L 0.3 gives 325 to 330 ns there and 178 ns at the low end (ff, -40 °C, res and cap low), and Ct went from 34.85 to 34.6 um on a side to centre the two ends.

Model
-----

Model stuck at an event time
   The first cut of the model woke for each rxd and rxc edge with a delay computed as a real number of nanoseconds. Icarus rounds a delay to the 1 ps grid, so the wait ended 0.3 ps short of the edge's time, the edge was not yet due, and the next wait was rounded to zero. The simulation stopped advancing at the first rxd edge. Event times are now placed on the 1 ps grid when they are scheduled, and an event counts as due within half a picosecond of its time. Icarus and Verilator then print the same edge times to the picosecond.

Amplifier faster in the model than on transistors
   The model's amplifier is one pole at the measured closed-loop bandwidth (28 MHz at tt), which has 5.6 ns of group delay. An .ac run of the front end at 2 to 5 MHz reads 10.3 ns at tt, 11.7 ns at ss and 9.1 ns at ff, because the second pole and the zero of Cf add to it. On the timing bench's pattern the model's aout therefore reaches its midpoint about 4 ns ahead of the transistors, and the model's sampling edge is 3 to 5 ns early from the source at ss and ff (model_delay reads -5.0 and -5.4 ns there). A dead time equal to the missing group delay brought the last bits to within 0.5 ns at tt, but moved the first bit from +8.6 to +12.7 ns, so it was not taken. The one-pole amplifier stays, and model_delay holds the error to 15 ns.

Opening bits of the timing bench
   At ss and ff the transistors' slicer starts with rxd high, because aout rests inside the hysteresis and the operating point settles the latch high. The first bit then has no rising edge of rxd on transistors. model_delay leaves such opening bits out of both sides, at most eight of them, as the guard row does. At tt the first bit's slicer trips about 6 ns late from its operating-point state, which gives the +8.6 ns of the worst bit there.

Model after the run of '1' bits
   On the 128-bit timing pattern, model_delay reads its largest difference at the end of the run of 32 '1' bits at every corner, with the model's sampling edge 10.0 ns (ss, ff) to 10.2 ns (tt) earlier from the source edge than the transistors', against about 5.4 ns in the mixed bits. The rxd-to-rxc delays there agree within 0.65 ns, so the difference lies in the path from the cable to rxd, where the long run moves the running mean that sets the slicer's threshold. At tt the opening bit still gives the largest figure, +10.8 ns, as described above. Both are inside the 15 ns of the row, with about 5 ns to spare, and the model was not changed. The figures are from the CI run of commit bf4c4b8.

Period-locked mode
------------------

Floating drain of ramp B's mirror copy
   Ramp B's discharge was first cut by an nfet on the drain side of xmn_dis_b. When en rose with track high, the forming channel of xmn_dis_b drew its charge from the drain, which the nfet cannot pass back to a ramp held at vdd, and dis_b rose to 11 V (tt). A minimum pfet now sits in parallel with the cut-off, and an nfet holds dis_b at vss while en or track is low.

Ramp B kicked at its first reset
   With the cut-off switched by B's idle latch, xmn_dis_b left triode at B's first reset. Its channel charge lifted ib by 60 mV and that ramp ended 19 ns early (tt). A mismatch sample whose latch came up idle at the operating point read -18.5 ns on its first bit. The cut-off now follows en and track, so dis_b already sits near the held ramp as the bias starts. Raising track while en is high still moves dis_b from vss once, and the ramp then running ends about 16 ns early (tt).

Drop across ramp B's cut-off
   The mirror copy's current falls by about 3.6% per volt of drain voltage. A standard nfet of W 2, L 0.3 as the cut-off made B 0.45 ns slower than A at tt. A transmission gate of W 2 on each side made it 0.62 ns slower, because its channels add to the ramp's capacitance. An lvt nfet of W 2, L 0.15 with a minimum pfet gives 0.27 to 0.49 ns at tt and 0.15 to 0.51 ns at ff, -40 °C and ss, 125 °C. At ss, 1.62 V, -40 °C it gives 1.06 to 1.34 ns, where the switch drops 0.3 V in mid-ramp. Wider devices gave 1.0 to 1.2 ns there.

Gate lifted by the cut-off
   As dis_b rises, the cut-off's channel couples into its gate. Driven from the idle latch's idle_n_b, the gate went 128 mV over vdd, and from a minimum run_b inverter 126 mV (tt). A run_b inverter of twice minimum keeps it under the 118 mV that ramp A's clear_n reached on each rxd edge in the same run. The stress bench makes no data edges, so neither figure is judged by its rows.

Arming against the wrong trip
   With 2·τ > T at the start of a frame (ss with res and cap high, 125 °C, τ = 320 ns at T = 400 or 500 ns), the trip_b of the bit before the arming edge comes after that edge, and a detector armed by the rst edge alone would take it as the feedback edge and pump down where up is due. This was found by working the timing through before the first run. The detector is armed in three steps, each a latch cleared by the preset: an rst edge (pending), trip_b high (seen), then trip_b falling (armed). trip_b falls on the rxc edge of the same bit, so the first comparison is the trip_b of the arming bit against the next edge.

Detector flip-flop set inside one time step in lock_block
   In lock_block at tt, reltol=1e-3 and trtol=1, the down flip-flop went from its blocked state (clear released while trip_b was high) to set within one 1.3 ns step, with trip_b steady, and the loop then swung by up to 250 ns a bit. lock_block runs at reltol=1e-4, which removed it there (a 0.2 ns step limit did too, at twice the time). The same fault in rx_afe, whose benches run at reltol=1e-3, led to the node capacitance described below.

Timeout comparator kicking ib
   The timeout comparator's output was held low during rst by a pull-down. It dragged the tail and its L 20 copy of xmn_d into triode, whose channel charge moved ib by 4 mV at every rst edge (tt). The pull-down is gone. Once timed out, the ramp is held at vdd, so the comparator only recovers while the latch holds.

Timeout set by the ramp's reset edge
   While the timeout ramp is above vref, the ramp side of the comparator's pair ties its output to the tail node. The ramp's reset edge lifted both from 0.47 to 0.93 V at ff, 1.98 V, -40 °C, past the first inverter, and the latch set as rst ended, about 600 ns after an edge at T = 600 ns, so the loop never locked there. A 100 fF MIM unit on the tail holds the output at 0.57 V at most.

Timeout that never tripped
   The timeout ramp was first discharged by a copy of the timer's current I. After the last edge at ff, -40 °C, T = 600 ns, a down pulse is left on until the timeout, and it drove I to zero, so the ramp stopped. The ramp and its comparator's tail now copy rx_bias's current through the transconductor's tail diode, which gives 0.82 us (ff, -40 °C) to 1.84 us (ss, -40 °C) at T = 500 ns, 4.6 to 5.6 ratiometric delays.

Leakage of the I_a switch
   With track low, the pfet switch from I_a's mirror into ib (W 2, L 0.15) leaked 21 nA into ib at ff, 1.98 V, 125 °C, against the 10 nA (0.1% of Ib) that the ratiometric mode allows. At L 1 it is 5 pA, and 0.08 nA for the whole cell.

Pump leakage from the parked sources
   The pump's sources stay on and are steered into ctl or parked at the far rail, so they never leave saturation. With the pump switches at L 0.15, the off switch from the down source parked at vdd leaked 6 nA into ctl at ff, 125 °C, so the loop locked 3.8 ns early at T = 600 ns. At L 0.35 it is 0.19 nA and the offset -0.4 ns.

Pump current that moved with the corners
   A single W 0.5, L 20 copy of xmn_d gave 0.033 to 0.045 of I over the corners. A stack of four W 2 copies held 0.040 to 0.043 but put 2.7 pF more on ib. A single W 1 copy, 0.072 to 0.088 and within 3% of typical at both RC ends, is used.

Transconductor out of saturation at both RC ends
   At ff, -40 °C the loop sits at ctl of about 0.7 V, where the ctl side's tail (W 10, L 4) entered triode and Gm rose by 40%. At ss, 1.62 V, 125 °C and T = 360 ns it sits at 1.3 V, where the L 2 pfet diode of I_a left the pair too little VDS and Gm fell by 13%. Tails of W 30, L 2 near weak inversion and an lvt diode of W 40, L 1 keep Gm within about 10% of its value at vref from ctl 0.65 to 1.5 V.

ib's pole in the loop
   After a step of ctl, ib took 53 ns (ff, -40 °C) to 103 ns (ss, 125 °C) to reach 63% of its change, so each correction reached the ramp of the next bit only in part. Two MIM units of 21 um from ctl to ib, joined in the track mode, bring ib within 10 ns to 79% (ss, 125 °C) to 103% (ff, -40 °C) of its change. The ratio of K at the fast RC end (600 ns) to K at the slow end (400 ns) only went from 4.1 to 3.9 with it.

Loop gain following 1/(1 + x)
   With a pump current of α·I, K = T·Gm·α/Cl, and T/(R·C) spans 2.7 over periods of 400 to 600 ns and the kit's RC spread, and K read 0.14 to 0.61. The pump reference is now α·(I + c·I_net/2) with c of about 1.5, from copies of I_a's diode and of the tail diode, and K reads 0.17 (ss, -40 °C, T = 400 ns) to 0.54 (ff, 125 °C, T = 600 ns) in lock_block, while the pump stays positive down to x = -0.6.

K from bit-to-bit changes
   An estimate of K from the change of the delay from one bit to the next, which needs no settled value, read 0.09 where the deviation from the settled delay read 0.22 (ss, 125 °C, T = 500 ns), because the first correction after a step lands partly in the bit after it. lock_block fits ln|deviation| of the first five bits after each step, against the locked delay for the step back and 0.9 of it for the step down.

A failed measure read as a pass
   When the run stopped at a fatal model check, the deck's if on a vector that did not exist was taken as false, and the bench went on to print zeros. Every check in lock_block now tests a value that is preset before the let that computes it.

Down flip-flop set at trip_b's fall
   In rx_afe at tt the loop locked within three bits and then ran away to a sampling delay near the bit period, while lock_block held 250 ns. On every bit with trip_b ahead of the rxd edge, the down flip-flop was cleared with trip_b still high, and in the time step that held rxc's rising edge its four nodes took the set state at once. With the clock high both states solve that latch, and its nodes held only their gates' charge, so a step of 0.3 ns with large currents elsewhere was enough. The detector then kept a down pulse of 250 ns each bit. Every node of both flip-flops now holds about 60 fF, so a node cannot move without a drive that lasts about 1 ns, and the clear is stretched to about 10 ns. The same 12 us of rx_afe then locks at bit 5 and stays at 250 to 251 ns (tt).

Period-locked mode in the model
   The model's timer has a track input. With track high, every rxd rising edge applies tau(k+1) = tau(k) - K·(2·tau(k) - T(k) - 2·offset)/2, where tau is the delay from rxd rising to rxc rising and T(k) is the period to the next rxd rising edge, and only the discharge part of tau scales. K is the mean of lock_block's two period steps, and the offset is lock_block's locked delay less T/2. The timeout is lock_block's timeout divided by its mean locked delay, applied as a multiple of the present tau, because the timeout ramp runs on a share of the timer's current. While track or en is low, and once no rxd edge has come within the timeout, tau is preset to the ratiometric delay. Counted from the preset, edge 1 releases the loop capacitor, edge 2 arms the detector and edge 3 makes the first correction. The model does not limit the discharge current to the transconductor's range, and it stops with an error if the discharge time reaches zero or below.

Cost of the track-mode devices in every front-end bench
   Ramp B and rx_lock add about 280 transistors to rx_afe, and ngspice evaluates them at every time step also with track low, where they are idle. The timing bench at tt went from 4.5 to 9.6 minutes, and a lock_block run takes several minutes, because its latches need reltol=1e-4. Device bypass would skip the idle devices, but it moved the timing bench's edges before (see the timing bench above), so it stays out. The mismatch samples of the locked delay moved to make lock-spread, and CI takes longer than before.

Detector paired with the wrong trip after en at ff, 125 °C
   At ff, 1.98 V, 125 °C the lock bench's frame after en never locked: from its 7th rxd edge the sampling delay sat at 87 ns, the loop's largest current, while the frame after the 20 us gap locked at 250 to 251 ns. The tri-state detector compares each event with the next event of the other input. While 2·τ < T, pairing each rxd edge with the trip_b of the same bit (an up pulse of 2·τ) sustains itself as well as the intended pairing of each trip_b with the next rxd edge (a down pulse of T - 2·τ), and the arming does not exclude the first. Emptying the floating stack nodes and adding node capacitance, which cured the stress bench, did not change it (eb542e7). Not fixed yet: the up flip-flop must only take an rxd edge that finds ramp B still running for the bit before it.

Framing after an idle line
--------------------------

Frame taken from a false start bit after an idle line
   A frame sent after 20 us of idle line was loaded from a false start bit whenever twelve '0' bits before the gap had armed the framing (idle_frame bench, rx_top with the core extracted and the logic co-simulated, 200 mVpp). Over the gap the AC-coupled input settles at the line's low level, so the first '0' bits after it are sliced near their foot. At tt the first one left rxd 234 ns wide and rxd_late was still high at the rxc edge, and at ff, 1.98 V, -40 °C the first two were read as '1'. rx_shift counts only on rxc edges, so it stayed armed through the gap and took the first such '1' as its start bit. valid rose 38 bits early and 15 register bits were wrong at tt, 14 at ff, -40 °C. The earlier benches never armed the framing before an idle line: every gap followed a whole frame, or the opening idle line came before the first '0' bit.

   rx_timer now holds a third ramp, reset with Ct by clear and run down by 0.5 uA, a twentieth of the timer's current. A threshold inverter and two buffers raise line_idle once the line has carried no rising edge for about six sampling delays, and line_idle holds rx_shift's framing idle, as tm and en do, until the next edge. cfg, valid and the test-mode checker are not touched. Because the ramp runs on the timer's current, the idle time follows the sampling delay, so it is shortest where the sampling delay is shortest and a wide '0' is most likely to be read as '1'. With the fix the same bench reads 0 wrong bits and no early valid at tt and at ff, -40 °C. The false '1' bits after the gap (one at tt, two at ff, -40 °C) now only restart the count of eight '0' bits.

Idle time of the first cut
   The first idle ramp, 0.66 pF against 0.5 uA, raised line_idle 1904 ns after the last rxd edge at tt, eight sampling delays, because the inverter's threshold sits below vdd/2. A 0.49 pF plate (15.5 um) gives 1430 ns at tt, 1004 and 1067 ns at ff, 1.98 V, -40 and 125 °C, and 2202 and 2004 ns at ss, 1.62 V, -40 and 125 °C, on the timer bench without mismatch. The shortest is twice the bit period. While the ramp runs down to vss its mirror device enters triode, and its channel charge kicks ib at the next reset. The device is a twentieth of xmn_dis, and the first bit after the 20 us gap came 0.8 ns (tt) and 0.6 ns (ff, -40 °C) before the others, from rxd_late's rising edge to rxc's.

Logic left floating in the model delay bench
   tb_model_delay connects rx_logic by name, and after line_idle was added it left that input unconnected, so the framing's reset read an unknown level in Icarus. The delays that model_delay and model_lock compare come from the model's rxd and rxc and were not affected. The bench now connects the model's line_idle to the logic (commit e50fa3a).

Lock table with one point unlocked
   signoff records no value of a row when one of its runs gives none, so after the lock bench failed at ff, 1.98 V, 125 °C, values.csv held no lock_delay or lock_bits at all, and python/datasheet.py stopped. The datasheet's table of both modes now reads each lock run's post log and prints a point whose post stopped as not locked.
