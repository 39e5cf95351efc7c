// Bit-error record of the model
`timescale 1ns/1ps

module tb_model_ber;

  localparam real BitNs = 500.0;

  // Sampling edges between these bounds after a bit's start belong to that bit
  localparam real WindowNs = 50.0;

  real source;
  logic en;
  logic rxd;
  logic rxc;

  rx_line line (.source(source));
  rx_model model (.source(source), .en(en), .track(1'b0), .rxd(rxd), .rxc(rxc));

  int bits = 100000;
  int preamble = 32;
  real amplitude = 0.1;
  real first_ns = 1.0e30;
  logic [14:0] prbs = 15'h7fff;

  logic sent[];
  byte samples[];
  logic sampled[];

  // Sample rxd on each rising rxc, as the register does
  always @(posedge rxc) begin
    int index;
    if ($realtime >= first_ns + WindowNs) begin
      index = int'($floor(($realtime - first_ns - WindowNs) / BitNs));
      if (index < bits) begin
        samples[index] = samples[index] + 1;
        sampled[index] = rxd;
      end
    end
  end

  initial begin
    int missing;
    int extra;
    int wrong;
    int errors;
    logic value;

    void'($value$plusargs("bits=%d", bits));
    void'($value$plusargs("preamble=%d", preamble));
    void'($value$plusargs("amplitude=%f", amplitude));
    if (bits <= 0) $fatal(1, "tb_model_ber: +bits must be positive");
    sent = new[bits];
    samples = new[bits];
    sampled = new[bits];
    for (int i = 0; i < bits; i++) samples[i] = 0;

    line.amplitude = amplitude;
    en = 1'b1;
    #1000;

    // Preamble of zeros, then PRBS-15 (x^15 + x^14 + 1) from all ones
    for (int i = 0; i < preamble; i++) line.send_bit(1'b0);
    first_ns = $realtime;
    for (int i = 0; i < bits; i++) begin
      value = prbs[14];
      sent[i] = value;
      prbs = {prbs[13:0], prbs[14] ^ prbs[13]};
      line.send_bit(value);
    end
    #(BitNs);

    // Count every bit sampled never, more than once or wrongly
    missing = 0;
    extra = 0;
    wrong = 0;
    for (int i = 0; i < bits; i++) begin
      if (samples[i] == 0) missing++;
      else if (samples[i] > 1) extra++;
      else if (sampled[i] != sent[i]) wrong++;
    end
    errors = missing + extra + wrong;
    $display("bits = %0d", bits);
    $display("missing = %0d", missing);
    $display("extra = %0d", extra);
    $display("wrong = %0d", wrong);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
