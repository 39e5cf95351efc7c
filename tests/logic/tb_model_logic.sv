// Logic around the real-number model
`timescale 1ns / 1ps
module tb_model_logic;

  real         source;
  logic        en;
  logic        track = 1'b0;
  logic        rst_n;
  logic        tm;
  logic        rxd;
  logic        rxc;
  logic        line_idle;
  logic [63:0] cfg;
  logic        valid;
  logic        pass;
  logic [3:0]  err;
  int          failures = 0;
  int          clock_edges = 0;
  real         last_rxd_rise = 0.0;
  real         last_delay = 0.0;

  rx_line line (.source(source));
  rx_model model (.source(source), .en(en), .track(track), .rxd(rxd), .rxc(rxc), .line_idle(line_idle));
  rx_logic dut (.*);

  always @(posedge rxc) begin
    clock_edges++;
    last_delay = $realtime - last_rxd_rise;
  end
  always @(posedge rxd) last_rxd_rise = $realtime;

  localparam logic [63:0] WordA = 64'hA5C3_0F96_7E18_D24B;
  localparam logic [63:0] WordB = 64'h1234_5678_9ABC_DEF0;
  localparam logic [63:0] WordC = 64'h8000_0000_0000_0001;
  localparam logic [63:0] WordD = 64'h7FFF_FFFF_FFFF_FFFE;
  localparam logic [63:0] WordE = 64'hC3A5_5A3C_0FF0_E11E;
  localparam logic [63:0] WordF = 64'h0F1E_2D3C_4B5A_6978;

  // Idle long enough for the coupling to settle, several time constants
  localparam real IdleNs = 50_000.0;

  task automatic check(input string name, input logic condition);
    if (condition === 1'b1) $display("ok %s", name);
    else begin
      $display("FAIL %s (cfg=%h valid=%b pass=%b err=%0d)", name, cfg, valid, pass, err);
      failures++;
    end
  endtask

  task automatic zeros(input int count);
    repeat (count) line.send_bit(1'b0);
  endtask

  task automatic send_word(input logic [63:0] word);
    for (int i = 63; i >= 0; i--) line.send_bit(word[i]);
  endtask

  task automatic send_frame(input logic [63:0] word);
    zeros(32);
    line.send_bit(1'b1);
    send_word(word);
  endtask

  function automatic logic [61:0] prbs5();
    logic [61:0] bits = '0;
    for (int i = 0; i < 62; i++) bits[61-i] = i < 5 ? 1'b1 : bits[61-i+3] ^ bits[61-i+5];
    return bits;
  endfunction

  task automatic send_sequence(input logic [61:0] bits);
    for (int i = 61; i >= 0; i--) line.send_bit(bits[i]);
  endtask

  // Start a test run from idle: the checker clears while tm is low
  task automatic enter_test_mode();
    tm = 1'b0;
    line.idle(1000.0);
    tm = 1'b1;
    line.idle(1000.0);
  endtask

  task automatic leave_test_mode();
    line.idle(1000.0);
    tm = 1'b0;
    line.idle(1000.0);
  endtask

  task automatic en_cycle(input real low_ns);
    en = 1'b0;
    line.idle(low_ns);
    en = 1'b1;
  endtask

  // DR2: a die with the given offset idles after a frame, then goes through an en cycle
  task automatic idle_after_frame(input string name, input real offset, input logic [63:0] word,
                                  input logic stray_expected);
    real frame_end;
    int edges;
    model.offset_v = offset;
    send_frame(word);
    check({name, ": frame taken"}, cfg == word && valid);
    frame_end = $realtime;
    edges = clock_edges;
    line.idle(IdleNs);
    if (clock_edges != edges)
      $display("  %0d stray clock edge(s) while idle; rxd last rose %.1f us after the frame", clock_edges - edges,
               (last_rxd_rise - frame_end) / 1000.0);
    check({name, ": cfg and valid after the idle line"}, cfg == word && valid);
    en_cycle(2000.0);
    line.idle(10_000.0);
    $display("  %0d stray clock edge(s) in all", clock_edges - edges);
    if (stray_expected) check({name, ": the idle line made a stray clock edge"}, clock_edges != edges);
    check({name, ": cfg and valid after an en cycle"}, cfg == word && valid);
    model.offset_v = 0.0;
  endtask

  initial begin
    logic [61:0] sequence_bits;
    logic [61:0] bad;
    sequence_bits = prbs5();
    line.amplitude = 0.2;

    // Reset with the receiver powered down, then power up on an idle line
    #1 {en, tm, rst_n} = '0;
    #100 check("reset clears the outputs", cfg == '0 && !valid && !pass && err == 0);
    rst_n = 1'b1;
    en = 1'b1;
    line.idle(10_000.0);
    check("idle line after reset leaves the outputs", cfg == '0 && !valid && !pass && err == 0);

    // Two words back to back, each with its preamble, at both ends of the amplitude range
    line.amplitude = 0.5;
    send_frame(WordA);
    check("frame at 500 mVpp", cfg == WordA && valid);
    line.amplitude = 0.2;
    zeros(32);
    line.send_bit(1'b1);
    check("start bit clears valid", !valid && cfg == WordA);
    send_word(WordB);
    check("frame at 200 mVpp", cfg == WordB && valid);

    // R2-4: power down keeps cfg and valid
    en = 1'b0;
    line.idle(5000.0);
    check("R2-4: en low keeps cfg and valid", cfg == WordB && valid);
    en = 1'b1;
    line.idle(10_000.0);
    check("R2-4: cfg and valid after en rises", cfg == WordB && valid);

    // DR2: idle after a frame with the decision offset at 3 sigma of each sign and at -5 mV
    idle_after_frame("DR2 offset +20 mV", 0.020, WordC, 1'b0);
    idle_after_frame("DR2 offset -20 mV", -0.020, WordD, 1'b1);
    idle_after_frame("DR2 offset -5 mV", -0.005, WordE, 1'b1);

    // Full test run at 200 mVpp
    enter_test_mode();
    zeros(32);
    send_sequence(sequence_bits);
    check("test run passes", pass && err == 0);
    check("test run leaves cfg and valid", cfg == WordE && valid);

    // R2-1: a frame after a test run
    leave_test_mode();
    check("R2-1: leaving test mode leaves cfg and valid", cfg == WordE && valid);
    send_frame(WordF);
    check("R2-1: frame after a test run", cfg == WordF && valid);

    // Twelve zeros arm the framing, the line idles for 20 us, then a whole frame and one zero
    zeros(12);
    line.idle(20_000.0);
    zeros(32);
    line.send_bit(1'b1);
    for (int i = 63; i >= 1; i--) line.send_bit(WordA[i]);
    check("frame after an idle line: no valid before the last bit", !valid);
    line.send_bit(WordA[0]);
    zeros(1);
    check("frame after an idle line", cfg == WordA && valid);
    send_frame(WordF);

    // DR3: a false one early in the preamble, before and after the checker arms
    enter_test_mode();
    zeros(3);
    line.send_bit(1'b1);
    zeros(28);
    send_sequence(sequence_bits);
    check("DR3: false one at preamble bit 4, test run passes", pass && err == 0);
    enter_test_mode();
    zeros(12);
    line.send_bit(1'b1);
    zeros(19);
    send_sequence(sequence_bits);
    check("DR3: false one at preamble bit 13, test run passes", pass && err == 0);

    // DR3: a stray one from the idle line before the preamble, on a die with -20 mV of offset
    begin
      int edges;
      enter_test_mode();
      model.offset_v = -0.020;
      edges = clock_edges;
      en_cycle(2000.0);
      line.idle(20_000.0);
      check("DR3: the idle line made a stray clock edge in test mode", clock_edges != edges);
      zeros(32);
      send_sequence(sequence_bits);
      check("DR3: stray one on the idle line, test run passes", pass && err == 0);
      model.offset_v = 0.0;
    end

    // DR3: corrupted opening run
    enter_test_mode();
    zeros(32);
    bad = sequence_bits;
    bad[59] = 1'b0;
    send_sequence(bad);
    check("DR3: corrupted opening run leaves pass low", !pass);

    // One error, then errors that saturate
    enter_test_mode();
    zeros(32);
    bad = sequence_bits;
    bad[10] = ~bad[10];
    send_sequence(bad);
    check("one error counted", !pass && err == 4'd1);
    enter_test_mode();
    zeros(32);
    bad = sequence_bits;
    for (int i = 0; i < 40; i++) bad[i] = ~bad[i];
    send_sequence(bad);
    check("errors saturate at 15", !pass && err == 4'hf);
    leave_test_mode();
    check("test mode leaves the last frame", cfg == WordF && valid);

    // Period-locked mode: a frame and a test run with track high
    track = 1'b1;
    line.idle(1000.0);
    send_frame(WordA);
    check("track mode: frame taken", cfg == WordA && valid);
    check("track mode: sampling edge within 10 ns of half the bit", last_delay > 240.0 && last_delay < 260.0);
    enter_test_mode();
    zeros(32);
    send_sequence(sequence_bits);
    check("track mode: test run passes", pass && err == 0);
    check("track mode: test run leaves cfg and valid", cfg == WordA && valid);
    leave_test_mode();
    track = 1'b0;

    // Asynchronous reset
    rst_n = 1'b0;
    #50 check("reset clears all", cfg == '0 && !valid && !pass && err == 0);

    $display("%0d failures", failures);
    $finish;
  end

endmodule
