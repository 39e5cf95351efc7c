// rx_logic with scalar ports for d_cosim
// ngspice hangs on a d_cosim port wider than 32 bits, so every bus is split into single bits.
module rx_logic_cosim (
    input  rxc, rxd_late, rst_n, en, tm, line_idle,
    output cfg0, cfg1, cfg2, cfg3, cfg4, cfg5, cfg6, cfg7, cfg8, cfg9, cfg10, cfg11, cfg12, cfg13, cfg14, cfg15,
    output cfg16, cfg17, cfg18, cfg19, cfg20, cfg21, cfg22, cfg23, cfg24, cfg25, cfg26, cfg27, cfg28, cfg29, cfg30, cfg31,
    output cfg32, cfg33, cfg34, cfg35, cfg36, cfg37, cfg38, cfg39, cfg40, cfg41, cfg42, cfg43, cfg44, cfg45, cfg46, cfg47,
    output cfg48, cfg49, cfg50, cfg51, cfg52, cfg53, cfg54, cfg55, cfg56, cfg57, cfg58, cfg59, cfg60, cfg61, cfg62, cfg63,
    output valid, pass, err0, err1, err2, err3
);

  wire [63:0] cfg;
  wire [3:0] err;

  rx_logic core (
      .rxc(rxc), .rxd(rxd_late), .rst_n(rst_n), .en(en), .tm(tm), .line_idle(line_idle),
      .cfg(cfg), .valid(valid), .pass(pass), .err(err)
  );

  assign {cfg63, cfg62, cfg61, cfg60, cfg59, cfg58, cfg57, cfg56, cfg55, cfg54, cfg53, cfg52, cfg51, cfg50, cfg49, cfg48,
          cfg47, cfg46, cfg45, cfg44, cfg43, cfg42, cfg41, cfg40, cfg39, cfg38, cfg37, cfg36, cfg35, cfg34, cfg33, cfg32,
          cfg31, cfg30, cfg29, cfg28, cfg27, cfg26, cfg25, cfg24, cfg23, cfg22, cfg21, cfg20, cfg19, cfg18, cfg17, cfg16,
          cfg15, cfg14, cfg13, cfg12, cfg11, cfg10, cfg9, cfg8, cfg7, cfg6, cfg5, cfg4, cfg3, cfg2, cfg1, cfg0} = cfg;
  assign {err3, err2, err1, err0} = err;

endmodule
