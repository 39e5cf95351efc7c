// PRBS-5 test-mode checker
module rx_prbs_check (
    input  logic       clk,
    input  logic       rxd,
    input  logic       rst_n,
    input  logic       en,
    input  logic       tm,
    output logic       pass,
    output logic [3:0] err
);

  localparam int unsigned Checked = 62;

  logic check_rst_n;
  assign check_rst_n = rst_n & en & tm;

  logic [2:0] zeros;
  logic       armed;
  logic [2:0] ones;
  logic       locked;
  logic       done;
  logic [5:0] count;
  logic [4:0] history;
  logic       expected;

  // x^5 + x^3 + 1: each bit is the XOR of the bits three and five before it
  assign expected = history[2] ^ history[4];

  always_ff @(posedge clk or negedge check_rst_n) begin
    if (!check_rst_n) begin
      zeros   <= '0;
      armed   <= 1'b0;
      ones    <= '0;
      locked  <= 1'b0;
      done    <= 1'b0;
      count   <= '0;
      history <= '0;
      err     <= '0;
      pass    <= 1'b0;
    end else if (done) begin
      // hold the result
    end else if (locked) begin
      history <= {history[3:0], expected};
      count   <= count + 6'd1;
      if (rxd != expected && err != 4'hf) err <= err + 4'd1;
      if (count == 6'(Checked - 1)) begin
        done <= 1'b1;
        pass <= (err == 4'd0) && (rxd == expected);
      end
    end else if (armed) begin
      // Lock on the opening run of five ones; a short run drops back to counting zeros
      if (rxd) begin
        ones <= ones + 3'd1;
        if (ones == 3'd4) begin
          locked  <= 1'b1;
          count   <= 6'd5;
          history <= 5'b11111;
        end
      end else if (ones != 3'd0) begin
        armed <= 1'b0;
        ones  <= '0;
        zeros <= 3'd1;
      end
    end else if (rxd) begin
      zeros <= '0;
    end else if (zeros == 3'd7) begin
      armed <= 1'b1;
    end else begin
      zeros <= zeros + 3'd1;
    end
  end

endmodule
