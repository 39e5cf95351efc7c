// Receiver logic
module rx_logic (
    input  logic        rxc,
    input  logic        rxd,
    input  logic        rst_n,
    input  logic        en,
    input  logic        tm,
    input  logic        line_idle,
    output logic [63:0] cfg,
    output logic        valid,
    output logic        pass,
    output logic [3:0]  err
);

  rx_shift shift (
      .clk      (rxc),
      .rxd      (rxd),
      .rst_n    (rst_n),
      .en       (en),
      .tm       (tm),
      .line_idle(line_idle),
      .cfg      (cfg),
      .valid    (valid)
  );

  rx_prbs_check check (
      .clk      (rxc),
      .rxd      (rxd),
      .rst_n    (rst_n),
      .en       (en),
      .tm       (tm),
      .pass     (pass),
      .err      (err)
  );

endmodule
