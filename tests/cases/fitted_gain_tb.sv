`timescale 1ps/1fs

module fitted_gain_tb;

  logic       div;
  logic       early;

  lz_loop_model loop (.reference(1'b0), .enable(1'b0), .preset(1'b1), .band(6'd0), .modsel(3'd0),
                      .dtc(9'd0), .icp(2'd0), .trim(5'd16), .div, .early);

  initial begin
    #1;
    loop.dtc_step = 1.16;

    // a straight line
    loop.inl_bow = 0.0;
    loop.inl_segment = 0.0;
    $display("straight %.9f", loop.fitted_gain(2000.0 / 10.2, 5, 511));

    // the bench's bow and segment INL with an 8 ps step from code 128 and two fine-bit errors
    loop.defaults();
    loop.dtc_step = 1.16;
    for (integer i = 2; i < 8; i = i + 1) loop.segment_offset[i] = 8.0;
    loop.bit_error[5] = -1.5;
    loop.bit_error[3] = 0.8;
    $display("step %.9f", loop.fitted_gain(2000.0 / 10.2, 5, 511));

    // a falling segment boundary at M = 7, and a target beyond the limit
    loop.defaults();
    loop.dtc_step = 2.1;
    loop.dtc_gain = 0.9;
    loop.segment_offset[1] = -6.0;
    loop.bit_error[0] = 0.4;
    $display("falling %.9f", loop.fitted_gain(2000.0 / (10.0 + 3.0 / 7.0), 7, 211));
    $display("beyond %.9f", loop.fitted_gain(2000.0 / 8.2, 5, 60));
    $finish;
  end

endmodule
