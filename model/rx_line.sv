// Cable source at the system end
`timescale 1ns/1ps

module rx_line (
    output real source
);

  localparam real BitNs = 500.0;
  localparam real EdgeNs = 5.0;

  real amplitude = 0.2;

  initial source = 0.0;

  // Ramp the source over one edge in 1 ns steps. Each step holds the ramp's value at its middle,
  // where the model samples it.
  task automatic slope(input real from, input real to);
    for (int i = 1; i <= int'(EdgeNs); i++) begin
      source = from + (to - from) * (i - 0.5) / EdgeNs;
      #1;
    end
    source = to;
  endtask

  // Send one bit: high for a quarter of the bit in a '0' and three quarters in a '1'
  task automatic send_bit(input logic value);
    real high_ns;
    high_ns = value ? 375.0 : 125.0;
    slope(0.0, amplitude);
    #(high_ns - EdgeNs);
    slope(amplitude, 0.0);
    #(BitNs - high_ns - EdgeNs);
  endtask

  task automatic send_bits(input string bits);
    for (int i = 0; i < bits.len(); i++) begin
      if (bits[i] == "1") send_bit(1'b1);
      else if (bits[i] == "0") send_bit(1'b0);
      else $fatal(1, "rx_line: '%s' is not a bit", bits[i]);
    end
  endtask

  task automatic idle(input real ns);
    source = 0.0;
    #(ns);
  endtask

endmodule
