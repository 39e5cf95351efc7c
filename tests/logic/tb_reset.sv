// Reset test of the synthesised logic
`timescale 1ns / 1ps
module tb_reset;

  // Case index: rxc during reset in bits 5:4 (held low, held high, rising, falling), then line_idle, en,
  // tm and rxd
  localparam int Cases = 64;
  localparam int Width = 70;
  localparam int HeldHigh = 1, Rising = 2, Falling = 3;

  logic [Cases-1:0] rxc, rxd, en, tm, line_idle;
  logic             rst_n;
  wire  [Cases*Width-1:0] outputs;
  int               unknowns = 0;
  int               checks = 0;

  for (genvar i = 0; i < Cases; i++) begin : copy
    rx_logic dut (
        .rxc      (rxc[i]),
        .rxd      (rxd[i]),
        .rst_n    (rst_n),
        .en       (en[i]),
        .tm       (tm[i]),
        .line_idle(line_idle[i]),
        .cfg      (outputs[i*Width+:64]),
        .valid    (outputs[i*Width+64]),
        .pass     (outputs[i*Width+65]),
        .err      (outputs[i*Width+66+:4])
    );
  end

  function automatic int pattern(input int index);
    return index >> 4;
  endfunction

  function automatic string describe(input int index);
    string names[4] = '{"held low", "held high", "rising", "falling"};
    return $sformatf("rxc %s, line_idle %0d, en %0d, tm %0d, rxd %0d", names[pattern(index)], index[3], index[2],
                     index[1], index[0]);
  endfunction

  function automatic string bit_name(input int position);
    if (position < 64) return $sformatf("cfg[%0d]", position);
    if (position == 64) return "valid";
    if (position == 65) return "pass";
    return $sformatf("err[%0d]", position - 66);
  endfunction

  // Count the X and Z output bits of every copy
  task automatic count(input string event_name);
    int total = 0;
    for (int i = 0; i < Cases; i++) begin
      int found = 0;
      string names = "";
      for (int position = 0; position < Width; position++) begin
        logic value;
        value = outputs[i*Width+position];
        if (value !== 1'b0 && value !== 1'b1) begin
          if (found < 4) names = {names, " ", bit_name(position)};
          found++;
        end
      end
      if (found > 0) $display("  %0d unknown (%s) after %s:%s%s", found, describe(i), event_name, names,
                              found > 4 ? " ..." : "");
      total += found;
    end
    $display("checked %s: %0d unknown output bits", event_name, total);
    unknowns += total;
    checks++;
  endtask

  // Set the case's levels, reset with rxc as the case holds it, and check after release and later events
  task automatic reset_and_check(input string phase);
    for (int i = 0; i < Cases; i++) begin
      line_idle[i] = i[3];
      en[i]  = i[2];
      tm[i]  = i[1];
      rxd[i] = i[0];
      rxc[i] = pattern(i) == HeldHigh || pattern(i) == Falling;
    end
    #100 rst_n = 1'b0;
    #100 for (int i = 0; i < Cases; i++) if (pattern(i) >= Rising) rxc[i] = ~rxc[i];
    #100 rst_n = 1'b1;
    #2 count({"release, ", phase});
    #50 count({"50 ns, ", phase});
    rxd = ~rxd;
    #10 count({"rxd change, ", phase});
    rxc = ~rxc;
    #10 count({"first rxc edge, ", phase});
    rxc = ~rxc;
    #10 count({"second rxc edge, ", phase});
  endtask

  // Clock one bit into every copy
  task automatic send(input logic value);
    rxc = '0;
    rxd = {Cases{value}};
    #240 rxc = '1;
    #250;
  endtask

  function automatic logic [61:0] prbs5();
    logic [61:0] bits = '0;
    for (int i = 0; i < 62; i++) bits[61-i] = i < 5 ? 1'b1 : bits[61-i+3] ^ bits[61-i+5];
    return bits;
  endfunction

  initial begin
    logic [61:0] sequence_bits;
    sequence_bits = prbs5();

    // Reset from power-up
    rst_n = 1'b0;
    $display("reset from power-up");
    reset_and_check("from power-up");

    // Reset in the middle of a frame or a test run, rxc stopped after a rising edge or a falling one
    $display("reset after clock edges");
    en = '1;
    line_idle = '0;
    repeat (12) send(1'b0);
    send(1'b1);
    for (int i = 61; i > 40; i--) send(sequence_bits[i]);
    reset_and_check("after clock edges");

    $display("%0d checks", checks);
    $display("%0d unknown outputs", unknowns);
    $finish;
  end

endmodule
