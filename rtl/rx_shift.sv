// Framing and configuration register
module rx_shift (
    input  logic        clk,
    input  logic        rxd,
    input  logic        rst_n,
    input  logic        en,
    input  logic        tm,
    input  logic        line_idle,
    output logic [63:0] cfg,
    output logic        valid
);

  // Hold the framing idle while powered down, in test mode, or while the line is idle; cfg and valid
  // keep their values. After a long idle line the first '0' bits can be sampled as '1', so eight
  // '0' bits seen before the gap must not arm the framing for them.
  logic frame_rst_n;
  assign frame_rst_n = rst_n & en & ~tm & ~line_idle;

  logic [2:0] zeros;
  logic       armed;
  logic       shifting;
  logic [5:0] count;

  // Arm after eight zeros, start on a one
  always_ff @(posedge clk or negedge frame_rst_n) begin
    if (!frame_rst_n) begin
      zeros    <= '0;
      armed    <= 1'b0;
      shifting <= 1'b0;
      count    <= '0;
    end else if (shifting) begin
      count <= count + 6'd1;
      if (count == 6'd63) begin
        shifting <= 1'b0;
        zeros    <= '0;
      end
    end else if (rxd) begin
      zeros <= '0;
      if (armed) begin
        armed    <= 1'b0;
        shifting <= 1'b1;
        count    <= '0;
      end
    end else if (zeros == 3'd7) begin
      armed <= 1'b1;
    end else begin
      zeros <= zeros + 3'd1;
    end
  end

  // Raise valid after the last bit, drop it at the next start bit
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      valid <= 1'b0;
    end else if (frame_rst_n) begin
      if (shifting && count == 6'd63) valid <= 1'b1;
      else if (!shifting && armed && rxd) valid <= 1'b0;
    end
  end

  // Gate the register clock to the 64 data bits. Reset holds the gate's own clock low, so that its
  // latch, which has no reset, takes the idle enable even while rxc stays high.
  logic gate_clk;
  logic shift_clk;
  assign gate_clk = clk & rst_n;
  sky130_fd_sc_hd__dlclkp_4 shift_gate (
      .CLK (gate_clk),
      .GATE(shifting),
      .GCLK(shift_clk)
  );

  always_ff @(posedge shift_clk or negedge rst_n) begin
    if (!rst_n) cfg <= '0;
    else cfg <= {cfg[62:0], rxd};
  end

endmodule
