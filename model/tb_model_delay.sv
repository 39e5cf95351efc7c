// Model delay bench
`timescale 1ns/1ps
module tb_model_delay;

  real         source;
  logic        en = 1'b1;
  logic        track = 1'b0;
  logic        rst_n = 1'b1;
  logic        tm = 1'b0;
  logic        rxd;
  logic        rxc;
  logic        line_idle;
  logic [63:0] cfg;
  logic        valid;
  logic        pass;
  logic [3:0]  err;

  rx_line line (.source(source));
  rx_model model (.source(source), .en(en), .track(track), .rxd(rxd), .rxc(rxc), .line_idle(line_idle));
  rx_logic logic_block (.rxc(rxc), .rxd(rxd), .rst_n(rst_n), .en(en), .tm(tm), .line_idle(line_idle), .cfg(cfg),
                        .valid(valid), .pass(pass), .err(err));

  // Print every edge of the recovered data and clock
  always @(posedge rxd) $display("rxd rise %.3f", $realtime);
  always @(negedge rxd) $display("rxd fall %.3f", $realtime);
  always @(posedge rxc) $display("rxc rise %.3f", $realtime);
  always @(negedge rxc) $display("rxc fall %.3f", $realtime);

  // Print the source's crossings of half its amplitude
  real previous = 0.0;
  always @(source) begin
    if (previous < line.amplitude / 2 && source >= line.amplitude / 2) $display("source rise %.3f", $realtime);
    if (previous >= line.amplitude / 2 && source < line.amplitude / 2) $display("source fall %.3f", $realtime);
    previous = source;
  end

  initial begin
    string bits;
    real start_ns;
    real amplitude;
    integer track_on;

    if (!$value$plusargs("bits=%s", bits)) $fatal(1, "tb_model_delay: +bits=PATTERN is needed");
    if (!$value$plusargs("start_ns=%f", start_ns)) $fatal(1, "tb_model_delay: +start_ns=T is needed");
    if ($value$plusargs("amplitude=%f", amplitude)) line.amplitude = amplitude;
    if ($value$plusargs("track=%d", track_on)) track = track_on != 0;

    // Reset the logic while the line idles, then send the pattern
    #5 rst_n = 1'b0;
    #95 rst_n = 1'b1;
    line.idle(start_ns - 100.0);
    line.send_bits(bits);
    line.idle(500.0);
    $display("cfg %h valid %b", cfg, valid);
    $display("done %.3f", $realtime);
    $finish;
  end

endmodule
