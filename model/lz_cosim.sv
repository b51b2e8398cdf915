// vlnggen orders the ports of the top module by its own rules, so every signal travels in
// one input and one output vector whose bit order the deck follows
module lz_cosim (
  input  logic [24:0] din,
  output logic [21:0] dout
);

  lz_ctrl ctrl (
    .clk    (din[24]),
    .rst_n  (din[23]),
    .addr   (din[22:19]),
    .wdata  (din[18:3]),
    .write  (din[2]),
    .early  (din[1]),
    .div    (din[0]),
    .rdata  (),
    .enable (dout[21]),
    .preset (dout[20]),
    .band   (dout[19:14]),
    .modsel (dout[13:11]),
    .dtc    (dout[10:2]),
    .icp    (dout[1:0])
  );

endmodule
