`timescale 1ps/1fs

module lz_ctrl_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [3:0]  addr = 4'd0;
  logic [15:0] wdata = 16'h0000;
  logic        write = 1'b0;
  logic        early = 1'b0;
  logic        div = 1'b0;
  logic [15:0] rdata;
  logic        enable;
  logic        preset;
  logic [5:0]  band;
  logic [2:0]  modsel;
  logic [8:0]  dtc;
  logic [1:0]  icp;

  lz_ctrl dut (.*);

  // output bits seen as x or z in any sample, rdata at every address
  logic [37:0] unknown = '0;
  integer      samples = 0;

  task automatic sample;
    logic [37:0] outputs;
    integer where;
    integer bit_index;
    for (where = 0; where < 16; where = where + 1) begin
      addr = 4'(where);
      #1;
      outputs = {rdata, enable, preset, band, modsel, dtc, icp};
      for (bit_index = 0; bit_index < 38; bit_index = bit_index + 1)
        if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
          unknown[bit_index] = 1'b1;
    end
    samples = samples + 1;
  endtask

  task automatic clock_cycles(input integer count);
    repeat (count) begin
      #500 clk = 1'b1;
      early = ~early;
      sample();
      #500 clk = 1'b0;
      div = ~div;
      sample();
    end
  endtask

  integer count;
  integer bit_index;

  initial begin
    // reset applied with the clock stopped
    #100 rst_n = 1'b0;
    #100 sample();

    clock_cycles(4);

    // released between edges
    #250 rst_n = 1'b1;
    sample();
    clock_cycles(8);

    count = 0;
    for (bit_index = 0; bit_index < 38; bit_index = bit_index + 1)
      count = count + unknown[bit_index];
    if (count != 0)
      $display("unknown output bits (rdata, enable, preset, band, modsel, dtc, icp) = %b", unknown);
    $display("reset_samples = %0d", samples);
    $display("reset_unknown = %0d", count);
    $finish;
  end

endmodule
