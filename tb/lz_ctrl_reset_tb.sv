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
  logic [4:0]  trim;
  logic        track;

  lz_ctrl dut (.*);

  // output bits seen as x or z in any sample, rdata at every address
  logic [43:0] unknown = '0;
  logic [7:0]  visited = '0;
  integer      samples = 0;

  task automatic sample;
    logic [43:0] outputs;
    integer where;
    integer bit_index;
    for (where = 0; where < 16; where = where + 1) begin
      addr = 4'(where);
      #1;
      outputs = {rdata, enable, preset, band, modsel, dtc, icp, trim, track};
      // the reduction is x when any bit is x or z, so the bits are only searched then
      if ((^outputs) === 1'bx)
        for (bit_index = 0; bit_index < 44; bit_index = bit_index + 1)
          if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
            unknown[bit_index] = 1'b1;
      if (where == 5 && (^rdata[10:8]) !== 1'bx)
        visited[rdata[10:8]] = 1'b1;
    end
    samples = samples + 1;
  endtask

  // div rises once a cycle at the falling edge of clk in full-rate mode, so every count window
  // is exact, and at half the reference rate otherwise, so none is; early stays high while the
  // trim is above 12 and toggles below, so the trim search ends inside its range, calibration
  // settles and the code table runs in locked
  logic full_rate = 1'b0;

  task automatic half_cycles(input logic written, input logic [3:0] where, input logic [15:0] value);
    addr  = where;
    wdata = value;
    write = written;
    #500 clk = 1'b1;
    early = trim > 5'd12 ? 1'b1 : ~early;
    if (full_rate) div = 1'b0;
    #1 write = 1'b0;
    wdata = 16'h0000;
    sample();
    #499 clk = 1'b0;
    div = full_rate ? 1'b1 : ~div;
    sample();
  endtask

  task automatic clock_cycles(input integer count);
    repeat (count) half_cycles(1'b0, 4'd0, 16'h0000);
  endtask

  task automatic write_cycle(input logic [3:0] where, input logic [15:0] value);
    half_cycles(1'b1, where, value);
  endtask

  // bounded by count, the state is read through the status register
  task automatic run_until(input logic [2:0] target, input integer limit);
    integer cycles;
    cycles = 0;
    addr = 4'd5;
    #1;
    while (rdata[10:8] !== target && cycles < limit) begin
      clock_cycles(1);
      cycles = cycles + 1;
      addr = 4'd5;
      #1;
    end
  endtask

  integer count;
  integer states;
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

    // bias, then the band search
    write_cycle(4'd8, 16'd16000);
    write_cycle(4'd0, 16'h0011);
    clock_cycles(700);

    // refused and accepted divide writes, the second with a gain rescale
    write_cycle(4'd1, 16'h050d);
    clock_cycles(4);
    write_cycle(4'd1, 16'h053a);
    clock_cycles(100);

    // start into acquire with exact counts, through trim and calibrate to locked
    full_rate = 1'b1;
    write_cycle(4'd11, 16'd20);
    write_cycle(4'd10, 16'd3);
    write_cycle(4'd13, 16'd2);
    write_cycle(4'd0, 16'h0017);
    run_until(3'd5, 12000);
    clock_cycles(300);

    // a channel hop from locked, through calibrate and the short trim back to locked
    write_cycle(4'd1, 16'h052a);
    clock_cycles(4);
    run_until(3'd5, 12000);
    clock_cycles(300);

    // counts miss, so lock is lost and the band search restarts
    full_rate = 1'b0;
    run_until(3'd2, 600);
    clock_cycles(100);

    // acquire without an exact count, the neighbour band, then hold
    write_cycle(4'd0, 16'h0017);
    run_until(3'd7, 9000);
    clock_cycles(20);
    write_cycle(4'd1, 16'h051a);
    clock_cycles(100);

    // start into locked, then enable low returns to reset
    write_cycle(4'd0, 16'h001b);
    clock_cycles(300);
    write_cycle(4'd0, 16'h0000);
    clock_cycles(8);

    count = 0;
    for (bit_index = 0; bit_index < 44; bit_index = bit_index + 1)
      count = count + unknown[bit_index];
    states = 0;
    for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1)
      states = states + visited[bit_index];
    if (count != 0)
      $display("unknown output bits (rdata, enable, preset, band, modsel, dtc, icp, trim, track) = %b", unknown);
    $display("states visited (status 10:8, bit per state) = %b", visited);
    $display("reset_samples = %0d", samples);
    $display("reset_states = %0d", states);
    $display("reset_unknown = %0d", count);
    $finish;
  end

endmodule
