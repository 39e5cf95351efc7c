// Logic testbench
`timescale 1ns / 1ps
module tb_rx_logic;

  logic        rxc = 1'b0;
  logic        rxd = 1'b0;
  logic        rst_n = 1'b1;
  logic        en = 1'b1;
  logic        tm = 1'b0;
  logic        line_idle = 1'b0;
  logic [63:0] cfg;
  logic        valid;
  logic        pass;
  logic [3:0]  err;
  int          failures = 0;

  rx_logic dut (.*);

  // Send one bit as the recovered data and clock present it
  task automatic send(input logic bit_value);
    rxd = bit_value;
    #240 rxc = 1'b1;
    #250 rxc = 1'b0;
    #10;
  endtask

  task automatic send_zeros(input int n);
    repeat (n) send(1'b0);
  endtask

  task automatic send_word(input logic [63:0] word);
    for (int i = 63; i >= 0; i--) send(word[i]);
  endtask

  function automatic logic [61:0] prbs5(input logic [4:0] seed);
    logic [61:0] bits;
    for (int i = 0; i < 62; i++) begin
      if (i < 5) bits[61-i] = seed[4-i];
      else bits[61-i] = bits[61-i+3] ^ bits[61-i+5];
    end
    return bits;
  endfunction

  task automatic send_prbs(input logic [61:0] bits);
    for (int i = 61; i >= 0; i--) send(bits[i]);
  endtask

  task automatic check(input string name, input logic condition);
    if (condition) $display("ok   %s", name);
    else begin
      $display("FAIL %s (cfg=%h valid=%b pass=%b err=%0d)", name, cfg, valid, pass, err);
      failures++;
    end
  endtask

  localparam logic [63:0] Word = 64'hA5C3_0F96_7E18_D24B;
  localparam logic [63:0] Other = 64'h1234_5678_9ABC_DEF0;

  initial begin
    // Apply reset with both clears active, then release it
    #5 tm = 1'b1;
    #5 rst_n = 1'b0;
    #50 tm = 1'b0;
    #50 check("reset clears outputs", cfg == '0 && !valid && !pass && err == 0);
    rst_n = 1'b1;

    // Take a normal frame
    send_zeros(32);
    send(1'b1);
    send_word(Word);
    check("frame taken", cfg == Word && valid);

    // Stray edges after the frame, fewer than eight zeros apart
    send_zeros(3);
    send(1'b1);
    send_zeros(7);
    send(1'b1);
    send_zeros(2);
    check("stray ones after frame leave cfg", cfg == Word && valid);

    // Power down and up keeps cfg and valid
    en = 1'b0;
    #1000 check("en low keeps cfg and valid", cfg == Word && valid);
    en = 1'b1;
    send(1'b1);
    send_zeros(5);
    check("stray one after en cycle ignored", cfg == Word && valid);

    // Short preamble must not frame
    en = 1'b0; #100 en = 1'b1;
    send_zeros(6);
    send(1'b1);
    send_word(Other);
    check("six zeros do not arm", cfg == Word);

    // Test run then a normal frame
    tm = 1'b1;
    send_zeros(32);
    send_prbs(prbs5(5'b11111));
    check("test run passes", pass && err == 0);
    check("test run leaves cfg", cfg == Word && valid);
    tm = 1'b0;
    send_zeros(3);
    check("no valid from a test run", cfg == Word);
    send_zeros(29);
    send(1'b1);
    check("start bit clears valid", !valid);
    send_word(Other);
    check("frame after test run", cfg == Other && valid);

    // False one inside the preamble, then a good test run
    tm = 1'b1;
    send_zeros(10);
    send(1'b1);
    send_zeros(21);
    send_prbs(prbs5(5'b11111));
    check("false one in preamble still passes", pass && err == 0);

    // Corrupted opening run
    tm = 1'b0; #100 tm = 1'b1;
    send_zeros(32);
    begin
      logic [61:0] bad;
      bad = prbs5(5'b11111);
      bad[59] = 1'b0;
      send_prbs(bad);
    end
    check("corrupted opening fails", !pass);

    // Errors saturate at 15
    tm = 1'b0; #100 tm = 1'b1;
    send_zeros(32);
    begin
      logic [61:0] bad;
      bad = prbs5(5'b11111);
      for (int i = 0; i < 40; i++) bad[i] = ~bad[i];
      send_prbs(bad);
    end
    check("errors saturate", !pass && err == 4'hf);

    // One bit error
    tm = 1'b0; #100 tm = 1'b1;
    send_zeros(32);
    begin
      logic [61:0] bad;
      bad = prbs5(5'b11111);
      bad[10] = ~bad[10];
      send_prbs(bad);
    end
    check("one error counted", !pass && err == 4'd1);

    // Zeros sent before an idle line must not arm the framing for the false ones after it
    tm = 1'b0;
    send_zeros(12);
    line_idle = 1'b1;
    #2000 check("idle line keeps cfg and valid", cfg == Other && valid);
    line_idle = 1'b0;
    send(1'b1);
    send(1'b1);
    send_zeros(30);
    check("false ones after an idle line start no frame", cfg == Other && valid);
    send(1'b1);
    send_word(Word);
    check("frame after an idle line", cfg == Word && valid);

    // A frame cut short by an idle line, then a whole one
    send_zeros(32);
    send(1'b1);
    for (int i = 63; i >= 44; i--) send(Other[i]);
    line_idle = 1'b1;
    #2000 line_idle = 1'b0;
    send(1'b1);
    send_zeros(31);
    check("cut frame raises no valid", !valid);
    send(1'b1);
    send_word(Other);
    check("frame after a cut frame", cfg == Other && valid);

    // Asynchronous reset
    rst_n = 1'b0;
    #50 check("reset clears all", cfg == '0 && !valid && !pass && err == 0);

    $display("%0d failures", failures);
    $finish;
  end

endmodule
