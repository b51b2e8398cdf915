`timescale 1ps/1fs

module lz_ctrl_tb;

  localparam real REF_PERIOD = 2000.0;
  localparam real DTC_STEP   = 0.6;
  localparam real DIV_HIGH   = 4.0;
  localparam real BOOT_PERIOD = 200.0;

  // lz_lf is sized for 50 ua, and each icp step adds 25 ua
  localparam integer FILTER_DESIGN_UA = 50;
  localparam integer PUMP_BASE_UA = 50;
  localparam integer PUMP_STEP_UA = 25;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [3:0]  addr = 4'd0;
  logic [15:0] wdata = 16'd0;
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

  // the half period is changed only between edges, so the edge already scheduled keeps its time
  real half_period = REF_PERIOD / 2.0;
  always #(half_period) clk = ~clk;

  integer checks = 0;
  integer failures = 0;

  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      if (failures <= 30) $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  // register port
  task automatic write_register(input logic [3:0] where, input logic [15:0] value);
    @(negedge clk);
    addr = where;
    wdata = value;
    write = 1'b1;
    @(negedge clk);
    write = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] where, output logic [15:0] value);
    @(negedge clk);
    addr = where;
    #1;
    value = rdata;
  endtask

  // divider and DTC model
  // the VCO is taken as locked at (N + K/M) times the reference, and the divider edge after an
  // edge at t comes 8 + modsel VCO periods later, with modsel sampled at t
  real    vco_period;
  real    next_div_edge;
  real    last_div_edge;
  bit     loop_on = 1'b0;
  integer div_edges = 0;
  logic [2:0] captured;

  always begin
    wait (loop_on);
    if (next_div_edge > $realtime) #(next_div_edge - $realtime);
    if (loop_on) begin
      captured = modsel;
      last_div_edge = next_div_edge;
      next_div_edge = next_div_edge + (8.0 + captured) * vco_period;
      div_edges = div_edges + 1;
      div = 1'b1;
      #(DIV_HIGH * vco_period);
      div = 1'b0;
    end
  end

  // sense flop on the delayed reference
  always @(posedge clk) begin : sense_flop
    real delay;
    delay = dtc * DTC_STEP;
    #(delay);
    early <= div;
  end

  // channel and reference arithmetic of the bench
  integer frac_value;
  integer modulus_value;
  integer gain_value;
  integer limit_value;
  integer acc_model;

  function automatic integer ideal_gain(input integer n, input integer k, input integer m);
    real period;
    period = REF_PERIOD / (n + real'(k) / m);
    return $rtoi(period / (m * DTC_STEP) * 256.0 + 0.5);
  endfunction

  function automatic integer expected_code(input integer acc_value);
    integer code;
    code = (gain_value * (modulus_value - 1 - acc_value) + 128) / 256;
    return code > limit_value ? limit_value : code;
  endfunction

  function automatic integer unclamped_code(input integer acc_value);
    return (gain_value * (modulus_value - 1 - acc_value) + 128) / 256;
  endfunction

  // start a channel
  task automatic stop_loop;
    write_register(4'd0, 16'h0000);
    loop_on = 1'b0;
    repeat (4) @(posedge clk);
  endtask

  task automatic start_loop(input integer n, input integer k, input integer m,
                            input integer acc_start, input integer limit,
                            input logic [1:0] target, input logic [5:0] band_start,
                            input bit fast_boot = 1'b0);
    integer carry;
    integer first_code;
    real    first_edge;
    frac_value = k;
    modulus_value = m;
    limit_value = limit;
    gain_value = ideal_gain(n, k, m);
    vco_period = REF_PERIOD / (n + real'(k) / m);

    stop_loop();

    // a transistor deck writes the registers with fast edges, then starts the reference
    if (fast_boot) begin
      @(negedge clk);
      #1 half_period = BOOT_PERIOD / 2.0;
    end
    write_register(4'd1, 16'(m * 256 + k * 16 + n));
    write_register(4'd2, {10'd0, band_start});
    write_register(4'd8, 16'(gain_value));
    write_register(4'd9, 16'(limit));
    write_register(4'd10, 16'(acc_start));

    @(negedge clk);
    addr = 4'd0;
    wdata = {12'd0, target, 2'b11};
    write = 1'b1;
    #1 half_period = REF_PERIOD / 2.0;
    @(posedge clk);
    first_edge = $realtime + REF_PERIOD;

    // the first divider edge sits where the exact code would put the delayed reference, so every
    // later error is only the rounding of G and of the code
    next_div_edge = first_edge + DTC_STEP * real'(gain_value) / 256.0 * (m - 1 - acc_start);
    loop_on = 1'b1;
    @(negedge clk);
    write = 1'b0;
    addr = 4'd5;

    // first rising edge after the write
    @(posedge clk);
    carry = acc_start + k >= m ? 1 : 0;
    first_code = expected_code(acc_start);
    acc_model = acc_start;

    // icarus gives 1 for $isunknown of a concatenation even when every bit is known, so known
    // tests use a reduction xor
    check((^{enable, preset, band, modsel, dtc, icp}) !== 1'bx,
          "outputs known at the first edge after start");
    check(preset === 1'b0, "preset low at the first edge after start");
    check(enable === 1'b1, "enable high at the first edge after start");
    check(modsel === 3'(n - 8 + carry),
          $sformatf("modsel %0d at the first edge, expected %0d", modsel, n - 8 + carry));
    check(dtc === 9'(first_code),
          $sformatf("dtc %0d at the first edge, expected %0d", dtc, first_code));
    check(band === band_start, "band loaded from register 2");
    check(rdata === (target == 2'd2 ? 16'h0501 : 16'h0300),
          $sformatf("status %h after start", rdata));
  endtask

  // per-cycle comparison
  real    previous_offset;
  integer previous_code;
  bit     have_previous = 1'b0;

  task automatic compare_cycles(input integer count);
    integer code;
    integer expected;
    real    reference_edge;
    real    delayed;
    real    error;
    real    offset;
    have_previous = 1'b0;
    repeat (count) begin
      reference_edge = $realtime;
      code = dtc;
      expected = expected_code(acc_model);
      check((^dtc) !== 1'bx && code == expected,
            $sformatf("dtc %0d, expected %0d for acc %0d", code, expected, acc_model));
      check(code <= limit_value, $sformatf("dtc %0d above the limit %0d", code, limit_value));
      #(REF_PERIOD * 0.45);
      delayed = reference_edge + code * DTC_STEP;
      error = last_div_edge - delayed;
      offset = last_div_edge - reference_edge;
      check(last_div_edge > reference_edge - REF_PERIOD / 2.0
            && last_div_edge < reference_edge + REF_PERIOD / 2.0,
            "divider edge inside its reference cycle");

      if (unclamped_code(acc_model) <= limit_value)
        check(error <= DTC_STEP && error >= -DTC_STEP,
              $sformatf("divider edge %.3f ps from the delayed reference (acc %0d, code %0d)",
                        error, acc_model, code));
      else
        check(code == limit_value, "code held at the limit");

      // code slope
      if (have_previous && unclamped_code(acc_model) <= limit_value) begin
        if (offset - previous_offset > DTC_STEP / 2.0)
          check(code > previous_code, "code rises when the divider edge comes later");
        else if (offset - previous_offset < -DTC_STEP / 2.0)
          check(code < previous_code, "code falls when the divider edge comes earlier");
        else
          check(code == previous_code, "code steady when the divider edge is steady");
      end
      previous_offset = offset;
      previous_code = code;
      have_previous = unclamped_code(acc_model) <= limit_value;

      acc_model = (acc_model + frac_value) % modulus_value;
      @(posedge clk);
    end
  endtask

  // register tests
  task automatic check_register(input logic [3:0] where, input logic [15:0] value,
                                input logic [15:0] expected);
    logic [15:0] read;
    write_register(where, value);
    read_register(where, read);
    check(read === expected, $sformatf("register %0d reads %h, expected %h", where, read, expected));
  endtask

  logic [15:0] value;
  logic [15:0] gain_before;
  integer index;

  initial begin
    $timeformat(-12, 1, " ps", 12);
    #(REF_PERIOD * 0.3);
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    // reset state
    read_register(4'd5, value);
    check(value === 16'h0000, $sformatf("status after reset %h", value));
    check(enable === 1'b0 && preset === 1'b1, "enable low and preset high after reset");
    check(dtc === 9'd0, "dtc after reset");
    check(!$isunknown(icp) && PUMP_BASE_UA + PUMP_STEP_UA * icp == FILTER_DESIGN_UA,
          $sformatf("reset pump code %0d gives the filter's design current", icp));

    // read-write registers
    check_register(4'd1, 16'hffff, 16'h1fff);
    check_register(4'd1, 16'h0a5c, 16'h0a5c);
    check_register(4'd2, 16'hffea, 16'h0020);
    check_register(4'd3, 16'hfffd, 16'h0001);
    check_register(4'd4, 16'hfff5, 16'h0005);
    check_register(4'd8, 16'ha5c3, 16'ha5c3);
    check_register(4'd8, 16'h5a3c, 16'h5a3c);
    check_register(4'd9, 16'hfe5b, 16'h005b);
    check_register(4'd10, 16'hfff9, 16'h0009);
    check_register(4'd0, 16'h0030, 16'h0030);
    check(band === 6'h2a, "manual band drives the band output");
    read_register(4'd2, value);
    check(value === 16'h002a, $sformatf("register 2 reads %h with band_manual", value));
    check(icp === 2'd1, "pump register drives icp");
    check_register(4'd0, 16'h0000, 16'h0000);

    // read-only registers
    check_register(4'd5, 16'hffff, 16'h0000);
    check_register(4'd6, 16'hffff, 16'h0000);
    check_register(4'd7, 16'hffff, 16'h0000);
    check_register(4'd11, 16'hffff, 16'h0000);
    check(enable === 1'b0 && preset === 1'b1, "register writes leave the logic in reset");

    // enable without a direct start holds in bias
    write_register(4'd0, 16'h0003);
    repeat (2) @(posedge clk);
    read_register(4'd5, value);
    check(value[10:8] === 3'd1 && preset === 1'b1 && enable === 1'b1,
          "start with start_state 0 enters bias");
    write_register(4'd0, 16'h000f);
    repeat (2) @(posedge clk);
    read_register(4'd5, value);
    check(value[10:8] === 3'd1 && preset === 1'b1 && enable === 1'b1,
          "start with start_state 3 leaves bias unchanged");
    write_register(4'd0, 16'h0000);
    repeat (2) @(posedge clk);
    check(preset === 1'b1 && enable === 1'b0, "enable low returns to reset");
    write_register(4'd3, 16'h0002);

    // fractional and integer channels
    start_loop(10, 1, 5, 0, 511, 2'd1, 6'd21);
    compare_cycles(60);
    start_loop(8, 1, 5, 3, 511, 2'd1, 6'd60);
    compare_cycles(60);
    start_loop(9, 2, 5, 4, 511, 2'd2, 6'd5);
    compare_cycles(60);
    start_loop(11, 4, 5, 2, 511, 2'd1, 6'd33);
    compare_cycles(60);
    start_loop(12, 4, 5, 1, 511, 2'd2, 6'd0);
    compare_cycles(60);
    start_loop(12, 0, 5, 0, 511, 2'd1, 6'd63);
    compare_cycles(30);
    start_loop(8, 3, 7, 6, 511, 2'd1, 6'd12);
    compare_cycles(60);
    start_loop(10, 5, 16, 9, 511, 2'd2, 6'd40);
    compare_cycles(60);
    start_loop(11, 1, 2, 1, 511, 2'd1, 6'd18);
    compare_cycles(30);
    start_loop(10, 1, 5, 3, 511, 2'd1, 6'd27, 1'b1);
    compare_cycles(30);
    start_loop(10, 1, 5, 2, 511, 2'd2, 6'd27, 1'b1);
    compare_cycles(30);
    start_loop(12, 15, 16, 15, 511, 2'd1, 6'd50);
    compare_cycles(60);

    // code limit
    start_loop(8, 1, 5, 0, 200, 2'd1, 6'd30);
    compare_cycles(40);
    start_loop(10, 3, 5, 4, 90, 2'd2, 6'd30);
    compare_cycles(40);

    // integer channel keeps G
    for (index = 0; index < 2; index = index + 1) begin
      start_loop(10, 0, 5, 2, 511, index == 0 ? 2'd1 : 2'd2, 6'd25);
      read_register(4'd6, gain_before);
      check(gain_before === 16'(gain_value), "gain loaded from register 8");
      addr = 4'd6;
      repeat (300) begin
        @(posedge clk);
        check(rdata === gain_before, $sformatf("gain %h moved on an integer channel", rdata));
      end
      compare_cycles(20);
    end

    // leaving the loop
    stop_loop();
    check(enable === 1'b0 && preset === 1'b1, "enable low and preset high after stop");
    check(dtc === 9'd0, "dtc cleared after stop");
    read_register(4'd5, value);
    check(value === 16'h0000, $sformatf("status %h after stop", value));

    $display("divider edges = %0d", div_edges);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
