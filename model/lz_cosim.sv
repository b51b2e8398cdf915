// vlnggen orders the ports of the top module by its own rules, so the signals travel in one
// input vector and two output vectors whose bit order the deck follows; d_cosim reads the
// bits of an output port above 31 wrong, so no port is wider
module lz_cosim (
  input  logic [24:0] din,
  output logic [30:0] dout,
  output logic [15:0] rdata
);

  lz_ctrl ctrl (
    .clk    (din[24]),
    .rst_n  (din[23]),
    .addr   (din[22:19]),
    .wdata  (din[18:3]),
    .write  (din[2]),
    .early  (din[1]),
    .div    (din[0]),
    .rdata  (rdata),
    .enable (dout[26]),
    .preset (dout[25]),
    .band   (dout[24:19]),
    .modsel (dout[18:16]),
    .dtc    (dout[15:7]),
    .icp    (dout[6:5]),
    .trim   (dout[4:0]),
    .track  (dout[30])
  );

  // the sequencer state, for the model's measurements only
  assign dout[29:27] = ctrl.state;

endmodule
