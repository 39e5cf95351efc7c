// Receiver real-number model
`timescale 1ns/1ps

module rx_model (
    input  real  source,
    input  logic en,
    input  logic track,
    output logic rxd,
    output logic rxc,
    output logic line_idle
);

  localparam real Step = 1.0;
  localparam real Resolution = 0.001;
  localparam real Never = 1.0e30;
  localparam int History = 128;
  localparam real Unset = -1.0e99;

  // Block parameters, SI units as written by the block runs
  real vdd_v = Unset;
  real cable_gain = Unset;
  real cable_delay_s = Unset;
  real cable_tau_s = Unset;
  real coupling_tau_s = Unset;
  real amp_gain = Unset;
  real amp_bw_hz = Unset;
  real amp_slew_vps = Unset;
  real amp_rest_v = Unset;
  real slicer_rise_v = Unset;
  real slicer_fall_v = Unset;
  real slicer_delay_rise_s = Unset;
  real slicer_delay_fall_s = Unset;
  real edge_delay_s = Unset;
  real edge_width_s = Unset;
  real timer_clear_s = Unset;
  real timer_start_s = Unset;
  real timer_discharge_s = Unset;
  real timer_compare_s = Unset;
  real line_idle_s = Unset;
  real noise_rms_v = Unset;

  // Loop parameters, needed only while track is high
  real lock_gain = Unset;
  real lock_offset_s = Unset;
  real timeout_ratio = Unset;

  // Run settings
  real offset_v = 0.0;
  bit noise_on = 1'b0;
  integer seed = 1;

  // Analog state, volts, aout relative to vref
  real source_history[History];
  int newest = 0;
  real source_delayed;
  real probe;
  real running_mean;
  real coupled;
  real amp_linear;
  real aout;
  real decision_input;
  real ramp;

  // Slicer and timer state
  logic decision;
  real previous_input;
  real rxd_at;
  logic rxd_to;
  real pulse_rise_at;
  real pulse_fall_at;
  real rxc_fall_at;
  real rxc_rise_at;
  real discharge_from;
  real discharge;
  real idle_at;

  // Delay-locked loop state, ns
  real tau;
  real last_edge;
  real timeout_at;
  int edges_since_preset;
  int first_corrected_edge;

  // Step coefficients, exact for a first-order section
  real cable_a;
  real coupling_a;
  real amp_a;
  real slew_step;

  function automatic real decay(input real tau_s);
    return $exp(-Step * 1.0e-9 / tau_s);
  endfunction

  function automatic real lowpass(input real state, input real x_before, input real x_now, input real a);
    return a * state + (1.0 - a) * 0.5 * (x_before + x_now);
  endfunction

  // Event times sit on the simulator's 1 ps grid, so that a wait always lands on them
  function automatic real on_grid(input real ns);
    return $floor(ns / Resolution + 0.5) * Resolution;
  endfunction

  function automatic bit reached(input real now, input real at);
    return now >= at - 0.5 * Resolution;
  endfunction

  function automatic real earliest(input real a, input real b);
    return a < b ? a : b;
  endfunction

  // Set one parameter by name
  task automatic set_parameter(input string name, input real value);
    if (name == "vdd_v") vdd_v = value;
    else if (name == "cable_gain") cable_gain = value;
    else if (name == "cable_delay_s") cable_delay_s = value;
    else if (name == "cable_tau_s") cable_tau_s = value;
    else if (name == "coupling_tau_s") coupling_tau_s = value;
    else if (name == "amp_gain") amp_gain = value;
    else if (name == "amp_bw_hz") amp_bw_hz = value;
    else if (name == "amp_slew_vps") amp_slew_vps = value;
    else if (name == "amp_rest_v") amp_rest_v = value;
    else if (name == "slicer_rise_v") slicer_rise_v = value;
    else if (name == "slicer_fall_v") slicer_fall_v = value;
    else if (name == "slicer_delay_rise_s") slicer_delay_rise_s = value;
    else if (name == "slicer_delay_fall_s") slicer_delay_fall_s = value;
    else if (name == "edge_delay_s") edge_delay_s = value;
    else if (name == "edge_width_s") edge_width_s = value;
    else if (name == "timer_clear_s") timer_clear_s = value;
    else if (name == "timer_start_s") timer_start_s = value;
    else if (name == "timer_discharge_s") timer_discharge_s = value;
    else if (name == "timer_compare_s") timer_compare_s = value;
    else if (name == "line_idle_s") line_idle_s = value;
    else if (name == "noise_rms_v") noise_rms_v = value;
    else if (name == "lock_gain") lock_gain = value;
    else if (name == "lock_offset_s") lock_offset_s = value;
    else if (name == "timeout_ratio") timeout_ratio = value;
    else $fatal(1, "rx_model: unknown parameter %s", name);
  endtask

  task automatic require(input string name, input real value);
    if (value == Unset) $fatal(1, "rx_model: parameter %s is missing", name);
  endtask

  task automatic load_parameters(input string path);
    integer file;
    integer count;
    string text;
    string name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "rx_model: cannot open %s", path);
    while (!$feof(file)) begin
      text = "";
      count = $fgets(text, file);
      name = "";
      count = $sscanf(text, "%s %f", name, value);
      if (count <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (count != 2) $fatal(1, "rx_model: cannot read the line '%s' of %s", text, path);
      set_parameter(name, value);
    end
    $fclose(file);

    require("vdd_v", vdd_v);
    require("cable_gain", cable_gain);
    require("cable_delay_s", cable_delay_s);
    require("cable_tau_s", cable_tau_s);
    require("coupling_tau_s", coupling_tau_s);
    require("amp_gain", amp_gain);
    require("amp_bw_hz", amp_bw_hz);
    require("amp_slew_vps", amp_slew_vps);
    require("amp_rest_v", amp_rest_v);
    require("slicer_rise_v", slicer_rise_v);
    require("slicer_fall_v", slicer_fall_v);
    require("slicer_delay_rise_s", slicer_delay_rise_s);
    require("slicer_delay_fall_s", slicer_delay_fall_s);
    require("edge_delay_s", edge_delay_s);
    require("edge_width_s", edge_width_s);
    require("timer_clear_s", timer_clear_s);
    require("timer_start_s", timer_start_s);
    require("timer_discharge_s", timer_discharge_s);
    require("timer_compare_s", timer_compare_s);
    require("line_idle_s", line_idle_s);
    require("noise_rms_v", noise_rms_v);
    if (cable_delay_s * 1.0e9 > History - 2) $fatal(1, "rx_model: cable_delay_s is longer than the history");
  endtask

  task automatic require_lock();
    require("lock_gain", lock_gain);
    require("lock_offset_s", lock_offset_s);
    require("timeout_ratio", timeout_ratio);
  endtask

  // Cable: dead time, then a first-order section
  function automatic real delayed_source(input real delay_ns);
    real position;
    int whole;
    real fraction;
    position = delay_ns / Step;
    whole = int'($floor(position));
    fraction = position - whole;
    return (1.0 - fraction) * source_history[(newest - whole + History) % History]
         + fraction * source_history[(newest - whole - 1 + History) % History];
  endfunction

  // Time at which a sampled signal crossed a level between two steps
  function automatic real crossing(input real now, input real first, input real second, input real level);
    if (second == first) return now;
    return now - Step * (second - level) / (second - first);
  endfunction

  task automatic rest();
    for (int i = 0; i < History; i++) source_history[i] = source;
    source_delayed = source;
    probe = cable_gain * source;
    running_mean = probe;
    coupled = 0.0;
    amp_linear = 0.0;
    aout = amp_rest_v;
    decision_input = aout;
    previous_input = aout;
    decision = 1'b0;
    ramp = vdd_v;
    rxd = 1'b0;
    rxc = 1'b0;
    line_idle = 1'b0;
    idle_at = Never;
    rxd_at = Never;
    pulse_rise_at = Never;
    pulse_fall_at = Never;
    rxc_fall_at = Never;
    rxc_rise_at = Never;
    discharge_from = Never;
    preset(1'b0);
  endtask

  // Preset: Cl held at the ratiometric point, so the timer runs at Rb*Ct/k and the detector is disarmed.
  // The detector arms when trip_b falls at an rxc edge after the first rxd edge. After the timeout
  // trip_b is still high from ramp B's last trip, so it falls at rxc of bit 1 and bit 2 is the first
  // corrected one. With track or en low ramp B is held cleared, so trip_b first rises in bit 1, falls
  // at rxc of bit 2, and bit 3 is the first corrected one.
  task automatic preset(input bit replica_tripped);
    discharge = timer_discharge_s * 1.0e9;
    tau = fixed_delay() + discharge;
    edges_since_preset = 0;
    first_corrected_edge = replica_tripped ? 2 : 3;
    timeout_at = Never;
  endtask

  // Parts of the delay from rxd rising to rxc rising that the loop leaves alone
  function automatic real fixed_delay();
    return (edge_delay_s + edge_width_s + timer_start_s + timer_compare_s) * 1.0e9;
  endfunction

  // Loop, on each rxd rising edge in track mode. Ramp B trips at 2*tau after the edge of bit k, the
  // detector compares that with the next edge at T_k, and the pump corrects
  //   tau_(k+1) = tau_k - K * (2*tau_k - T_k - 2*offset) / 2,
  // so 2*tau - T falls by (1 - K) a bit and tau settles at T/2 + offset. Only the discharge scales.
  // Edges count from the preset, and edge 1 releases Cl.
  task automatic lock_edge(input real now);
    real period;
    require_lock();
    edges_since_preset++;
    if (edges_since_preset >= first_corrected_edge) begin
      period = now - last_edge;
      tau = tau - lock_gain * (2.0 * tau - period - 2.0 * lock_offset_s * 1.0e9) / 2.0;
      discharge = tau - fixed_delay();
      if (discharge <= 0.0) $fatal(1, "rx_model: the loop drove the discharge time to %.3f ns", discharge);
    end
    last_edge = now;

    // Timeout ramp, discharged by a share of the timer's current, so it scales with tau
    timeout_at = on_grid(now + timeout_ratio * tau);
  endtask

  // Analog chain, one step
  task automatic step(input real now);
    real source_before;
    real probe_before;
    real coupled_before;
    real target_before;
    real change;
    real noise;
    real rise_level;
    real fall_level;

    newest = (newest + 1) % History;
    source_history[newest] = source;
    source_before = source_delayed;
    source_delayed = delayed_source(cable_delay_s * 1.0e9);
    probe_before = probe;
    probe = lowpass(probe, cable_gain * source_before, cable_gain * source_delayed, cable_a);

    // Coupling passes the probe voltage less its running mean over Rin*Cc
    running_mean = lowpass(running_mean, probe_before, probe, coupling_a);
    coupled_before = coupled;
    coupled = probe - running_mean;

    // Amplifier: inverting gain with one pole, then the slew limit and the rails
    target_before = -amp_gain * coupled_before;
    amp_linear = lowpass(amp_linear, target_before, -amp_gain * coupled, amp_a);
    change = amp_rest_v + amp_linear - aout;
    if (change > slew_step) change = slew_step;
    if (change < -slew_step) change = -slew_step;
    aout = aout + change;
    if (aout > 0.5 * vdd_v) aout = 0.5 * vdd_v;
    if (aout < -0.5 * vdd_v) aout = -0.5 * vdd_v;

    // Slicer: aout against the trip points, moved by the input-referred offset
    noise = 0.0;
    if (noise_on) noise = amp_gain * noise_rms_v * $dist_normal(seed, 0, 1000000) / 1.0e6;
    previous_input = decision_input;
    decision_input = aout + noise;
    rise_level = slicer_rise_v - amp_gain * offset_v;
    fall_level = slicer_fall_v - amp_gain * offset_v;
    if (!decision && decision_input < rise_level) begin
      decision = 1'b1;
      schedule_rxd(1'b1, crossing(now, previous_input, decision_input, rise_level) + slicer_delay_rise_s * 1.0e9, now);
    end else if (decision && decision_input > fall_level) begin
      decision = 1'b0;
      schedule_rxd(1'b0, crossing(now, previous_input, decision_input, fall_level) + slicer_delay_fall_s * 1.0e9, now);
    end

    // Timer ramp, for plots: Ct falls from vdd at k*Ib = k*vdd/(2*Rb)
    if (reached(now, discharge_from)) ramp = vdd_v - 0.5 * vdd_v * (now - discharge_from) / discharge;
    else ramp = vdd_v;
  endtask

  // A decision undone before rxd follows is swallowed, as in the comparator
  task automatic schedule_rxd(input logic level, input real at, input real now);
    if (rxd_at != Never && level == rxd) begin
      rxd_at = Never;
    end else begin
      rxd_to = level;
      rxd_at = on_grid(at > now ? at : now);
    end
  endtask

  // One-shot and timer on rxd's rising edge
  task automatic rxd_edge(input real now);
    rxd = rxd_to;
    rxd_at = Never;
    if (rxd) begin
      if (track) lock_edge(now);
      pulse_rise_at = on_grid(now + edge_delay_s * 1.0e9);
      pulse_fall_at = on_grid(pulse_rise_at + edge_width_s * 1.0e9);
    end
  endtask

  // The reset pulse also recharges the idle ramp, which runs on a share of the timer's current, so
  // its time scales with the discharge time
  task automatic idle_ramp_starts(input real now);
    line_idle = 1'b0;
    idle_at = on_grid(now + line_idle_s * 1.0e9 * discharge / (timer_discharge_s * 1.0e9));
  endtask

  // The reset pulse recharges Ct and clears rxc. Once it ends, Ct discharges and crosses
  // vref = vdd/2 after Rb*Ct/k, or after the loop's discharge time in track mode, and the comparator
  // raises rxc.
  task automatic pulse_starts(input real now);
    pulse_rise_at = Never;
    idle_ramp_starts(now);
    rxc_fall_at = on_grid(now + timer_clear_s * 1.0e9);
    rxc_rise_at = Never;
    discharge_from = Never;
  endtask

  task automatic pulse_ends(input real now);
    pulse_fall_at = Never;
    discharge_from = now + timer_start_s * 1.0e9;
    rxc_rise_at = on_grid(discharge_from + discharge + timer_compare_s * 1.0e9);
  endtask

  initial begin
    string path;
    real now;
    real next_step;
    real wake;
    real plusarg;
    integer plusarg_int;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "rx_model: +params=FILE is needed");
    load_parameters(path);
    if ($value$plusargs("offset_v=%f", plusarg)) offset_v = plusarg;
    if ($value$plusargs("noise=%d", plusarg_int)) noise_on = plusarg_int != 0;
    if ($value$plusargs("seed=%d", plusarg_int)) seed = plusarg_int;

    cable_a = decay(cable_tau_s);
    coupling_a = decay(coupling_tau_s);
    amp_a = decay(1.0 / (2.0 * 3.141592653589793 * amp_bw_hz));
    slew_step = amp_slew_vps * Step * 1.0e-9;
    rest();

    // Ramp B's latch may take either state at the operating point; the transistors' took the tripped one
    preset(1'b1);

    // Steps sit half-way between whole nanoseconds, so that they never race a source update
    next_step = 0.5 * Step;
    forever begin
      wake = earliest(earliest(earliest(next_step, rxd_at), earliest(timeout_at, idle_at)),
                      earliest(earliest(pulse_rise_at, pulse_fall_at), earliest(rxc_fall_at, rxc_rise_at)));
      #(wake - $realtime);
      now = $realtime;

      // Power down: outputs low, every section at rest, and the model resumes from rest once en
      // rises. The coupling's recovery from the held input after en rises is not modelled.
      if (!en) begin
        rest();
        if (reached(now, next_step)) next_step = next_step + Step;
        continue;
      end

      // Preset while track is low, and once the line has idled past the timeout
      if (!track) preset(1'b0);
      else if (reached(now, timeout_at)) preset(1'b1);

      if (reached(now, rxd_at)) rxd_edge(now);
      if (reached(now, pulse_rise_at)) pulse_starts(now);
      if (reached(now, pulse_fall_at)) pulse_ends(now);
      if (reached(now, rxc_fall_at)) begin
        rxc = 1'b0;
        rxc_fall_at = Never;
      end
      if (reached(now, rxc_rise_at)) begin
        rxc = 1'b1;
        rxc_rise_at = Never;
      end
      if (reached(now, idle_at)) begin
        line_idle = 1'b1;
        idle_at = Never;
      end
      if (reached(now, next_step)) begin
        step(now);
        next_step = next_step + Step;
      end
    end
  end

endmodule
