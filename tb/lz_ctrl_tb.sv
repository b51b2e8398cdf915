`timescale 1ps/1fs

module lz_ctrl_tb;

  localparam real    REF_PERIOD = 2000.0;
  localparam real    TT_DTC_STEP = 1.16;
  localparam integer START_LIMIT = 20000;
  localparam integer LOCK_LIMIT = 15000;
  localparam integer HOLD_CYCLES = 1024;
  localparam real    GAIN_TOLERANCE = 0.02;
  localparam integer PRINTED_FAILURES = 60;
  localparam integer RESCALE_CYCLES = 40;

  // a hop on a fractional channel skips the first trim search
  localparam string  HOP_SEQUENCE = "2,3,4,6,5";
  localparam string  INTEGER_HOP_SEQUENCE = "2,3,5";

  localparam logic [2:0] RESET = 3'd0;
  localparam logic [2:0] BIAS = 3'd1;
  localparam logic [2:0] BAND = 3'd2;
  localparam logic [2:0] ACQUIRE = 3'd3;
  localparam logic [2:0] CALIBRATE = 3'd4;
  localparam logic [2:0] LOCKED = 3'd5;
  localparam logic [2:0] TRIM = 3'd6;
  localparam logic [2:0] HOLD = 3'd7;

  localparam logic [3:0] ADDR_CONTROL = 4'd0;
  localparam logic [3:0] ADDR_DIVIDE = 4'd1;
  localparam logic [3:0] ADDR_BAND = 4'd2;
  localparam logic [3:0] ADDR_PUMP = 4'd3;
  localparam logic [3:0] ADDR_LMS = 4'd4;
  localparam logic [3:0] ADDR_STATUS = 4'd5;
  localparam logic [3:0] ADDR_GAIN = 4'd6;
  localparam logic [3:0] ADDR_COUNT = 4'd7;
  localparam logic [3:0] ADDR_START_GAIN = 4'd8;
  localparam logic [3:0] ADDR_CODE_LIMIT = 4'd9;
  localparam logic [3:0] ADDR_START_ACC = 4'd10;
  localparam logic [3:0] ADDR_TRIM = 4'd11;
  localparam logic [3:0] ADDR_TABLE = 4'd12;
  localparam logic [3:0] ADDR_ENTRY = 4'd13;

  localparam integer STATUS_LOCKED = 0;
  localparam integer STATUS_LOSS = 1;
  localparam integer STATUS_CAL_DONE = 2;
  localparam integer STATUS_CAL_FAIL = 3;
  localparam integer STATUS_LOCK_FAIL = 4;
  localparam integer STATUS_REFUSED = 5;
  localparam integer STATUS_TRIM_DONE = 6;
  localparam integer STATUS_TRACK = 7;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [3:0]  addr = ADDR_GAIN;
  logic [15:0] wdata = 16'd0;
  logic        write = 1'b0;
  logic        early;
  logic        div;
  logic [15:0] rdata;
  logic        enable;
  logic        preset;
  logic [5:0]  band;
  logic [2:0]  modsel;
  logic [8:0]  dtc;
  logic [1:0]  icp;
  logic [4:0]  trim;
  wire         track;

  lz_ctrl dut (.*);

  lz_loop_model loop (.reference(clk), .enable, .preset, .band, .modsel, .dtc, .icp, .trim, .track,
                      .div, .early);

  // the half period changes only between edges, so the edge already scheduled keeps its time
  real half_period = REF_PERIOD / 2.0;
  always #(half_period) clk = ~clk;

  // checks and cases
  integer checks = 0;
  integer failures = 0;
  integer misses = 0;
  integer case_failures = 0;
  string  case_name = "";
  string  case_miss = "";
  string  case_figures = "";

  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      if (case_failures == 0) case_miss = what;
      case_failures = case_failures + 1;
      if (failures <= PRINTED_FAILURES) $display("FAIL at %t in %s: %s", $realtime, case_name, what);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    case_miss = "";
    case_figures = "";
  endtask

  task automatic end_case;
    if (case_failures == 0) $display("case %s: pass%s", case_name, case_figures);
    else begin
      misses = misses + 1;
      $display("case %s: MISS %s (%0d failed checks)%s", case_name, case_miss, case_failures,
               case_figures);
    end
  endtask

  task automatic figure(input string text);
    case_figures = {case_figures, " ", text};
  endtask

  // register port; between accesses the port rests on the gain register, which the monitor reads
  task automatic write_register(input logic [3:0] where, input logic [15:0] value);
    @(negedge clk);
    addr = where;
    wdata = value;
    write = 1'b1;
    @(negedge clk);
    write = 1'b0;
    addr = ADDR_GAIN;
  endtask

  task automatic read_register(input logic [3:0] where, output logic [15:0] value);
    @(negedge clk);
    addr = where;
    #1;
    value = rdata;
    addr = ADDR_GAIN;
  endtask

  function automatic logic [15:0] divide_word(input integer n, input integer k, input integer m);
    return {3'd0, 5'(m), 4'(k), 4'(n)};
  endfunction

  // monitor, sampled at each rising edge before the logic updates
  integer      cycle = 0;
  logic [2:0]  state_now = RESET;
  logic [2:0]  state_last = RESET;
  logic [15:0] gain_now = 16'd0;
  integer      gain_changes = 0;
  integer      trace_length = 0;
  logic [2:0]  trace_state [0:63];
  integer      trace_cycle [0:63];
  logic [5:0]  trace_band [0:63];
  logic [5:0]  acquire_bands [0:7];
  integer      acquire_band_count = 0;
  integer      output_violations = 0;
  integer      limit_violations = 0;
  integer      code_limit_now = 511;
  integer      nint_now = 10;
  integer      anchor_acc_now = -1;
  integer      anchor_cycles = 0;
  integer      anchor_violations = 0;
  logic [8:0]  anchor_lift = 9'd0;
  integer      table_cycles = 0;
  integer      band_counts = 0;
  integer      track_violations = 0;
  bit          track_forced = 1'b0;

  task automatic mark;
    trace_length = 0;
    state_last = state_now;
    gain_changes = 0;
    band_counts = 0;
    acquire_band_count = 0;
    output_violations = 0;
    limit_violations = 0;
    loop.clear_record();
  endtask

  // the anchor's code is the table's lift as it stood when the code was loaded
  always @(negedge clk) anchor_lift = dut.lift_code;

  always @(posedge clk) begin : monitor
    cycle = cycle + 1;
    state_now = dut.state;
    if (!write && addr == ADDR_GAIN && (^rdata) !== 1'bx) begin
      if (rdata != gain_now) gain_changes = gain_changes + 1;
      gain_now = rdata;
    end

    // state trace with the band that each state started on
    if (state_now != state_last && trace_length < 64) begin
      trace_state[trace_length] = state_now;
      trace_cycle[trace_length] = cycle;
      trace_band[trace_length] = band;
      trace_length = trace_length + 1;
    end
    if (state_now == ACQUIRE && acquire_band_count < 8
        && (acquire_band_count == 0 || band != acquire_bands[acquire_band_count - 1])) begin
      acquire_bands[acquire_band_count] = band;
      acquire_band_count = acquire_band_count + 1;
    end

    // outputs of each state, once the falling edge inside the state has passed
    if (state_now == state_last) begin
      case (state_now)
        RESET:
          if (enable !== 1'b0 || preset !== 1'b1 || dtc !== 9'd0)
            output_violations = output_violations + 1;
        BIAS, HOLD:
          if (enable !== 1'b1 || preset !== 1'b1 || dtc !== 9'd0 || modsel !== 3'(nint_now - 8))
            output_violations = output_violations + 1;
        BAND:
          if (enable !== 1'b1 || preset !== 1'b1) output_violations = output_violations + 1;
        default:
          if (enable !== 1'b1 || preset !== 1'b0) output_violations = output_violations + 1;
      endcase
    end
    if ((^dtc) === 1'bx || dtc > code_limit_now) limit_violations = limit_violations + 1;
    if (dut.band_step_end) band_counts = band_counts + 1;

    // track is high in locked alone, from the same edge as the state
    if (!track_forced && track !== (state_now == LOCKED)) track_violations = track_violations + 1;

    // the code of the cycle that starts here belongs to the accumulator value dut.entry_acc
    if (anchor_acc_now >= 0) begin
      if (dut.running && dut.entry_acc == anchor_acc_now) begin
        anchor_cycles = anchor_cycles + 1;
        if (dtc !== anchor_lift) anchor_violations = anchor_violations + 1;
      end
      if (dut.table_active) table_cycles = table_cycles + 1;
    end
    state_last = state_now;
  end

  function automatic string trace_text;
    string text;
    text = "";
    for (integer i = 0; i < trace_length; i = i + 1)
      text = {text, $sformatf("%0d", trace_state[i]), i + 1 < trace_length ? "," : ""};
    return text;
  endfunction

  function automatic integer entry_of(input logic [2:0] state);
    for (integer i = 0; i < trace_length; i = i + 1)
      if (trace_state[i] == state) return i;
    return -1;
  endfunction

  // corners of the bench; the DTC steps are the dtc bench's at each corner
  real    corner_vdd [0:2];
  real    corner_res [0:2];
  real    corner_cap [0:2];
  real    corner_step [0:2];
  integer corner_code_limit [0:2];
  string  corner_name [0:2];
  string  bands_folder;

  task automatic read_plusargs;
    corner_name[0] = "tt";
    corner_name[1] = "ss_hot";
    corner_name[2] = "ff_cold";
    corner_step[0] = TT_DTC_STEP;
    corner_step[1] = 2.1;
    corner_step[2] = 0.64;
    corner_code_limit[0] = 511;
    corner_code_limit[1] = 211;
    corner_code_limit[2] = 511;
    for (integer i = 0; i < 3; i = i + 1) begin
      real supply;
      real resistor_scale;
      real capacitor_scale;
      if (!$value$plusargs({"vdd_", corner_name[i], "=%f"}, supply)
          || !$value$plusargs({"res_scale_", corner_name[i], "=%f"}, resistor_scale)
          || !$value$plusargs({"cap_scale_", corner_name[i], "=%f"}, capacitor_scale))
        $fatal(1, "corner %s is not given", corner_name[i]);
      corner_vdd[i] = supply;
      corner_res[i] = resistor_scale;
      corner_cap[i] = capacitor_scale;
    end
    if (!$value$plusargs("bands=%s", bands_folder)) $fatal(1, "no band table folder given");
    begin
      real r2, c1, c2, r3, c3;
      if (!$value$plusargs("r2=%f", r2) || !$value$plusargs("c1=%f", c1)
          || !$value$plusargs("c2=%f", c2) || !$value$plusargs("r3=%f", r3)
          || !$value$plusargs("c3=%f", c3))
        $fatal(1, "filter values are not given");
      loop.set_filter(r2, c1, c2, r3, c3);
    end
  endtask

  integer corner_index = 0;

  task automatic select_corner(input integer index);
    corner_index = index;
    loop.set_corner(corner_vdd[index], corner_res[index], corner_cap[index], corner_step[index]);
    loop.load_table({bands_folder, "/vco_bands_", corner_name[index], ".txt"});
    if (!loop.table_loaded) $fatal(1, "band table of %s not read", corner_name[index]);
  endtask

  // rst_n is pulsed while clk is low, away from both edges
  task automatic pulse_reset;
    @(negedge clk);
    #300 rst_n = 1'b0;
    #400 rst_n = 1'b1;
  endtask

  task automatic prepare(input integer index);
    pulse_reset();
    @(negedge clk);
    loop.defaults();
    select_corner(index);
    code_limit_now = 511;
    nint_now = 10;
    anchor_acc_now = -1;
    anchor_cycles = 0;
    anchor_violations = 0;
    table_cycles = 0;
    repeat (4) @(posedge clk);
  endtask

  // channel arithmetic
  function automatic real target_ghz(input integer n, input integer k, input integer m);
    return (n + real'(k) / m) * 1.0e3 / REF_PERIOD;
  endfunction

  function automatic real ideal_gain(input integer n, input integer k, input integer m,
                                     input real step);
    return REF_PERIOD / (n + real'(k) / m) / (m * step) * 256.0;
  endfunction

  function automatic integer tt_start_gain(input integer n, input integer k, input integer m);
    return $rtoi(ideal_gain(n, k, m, TT_DTC_STEP) + 0.5);
  endfunction

  function automatic real bench_gain(input integer n, input integer k, input integer m);
    return ideal_gain(n, k, m, loop.dtc_step * loop.dtc_gain);
  endfunction

  // least-squares gain of the codes that place every edge on the ideal line, in 1/256 steps
  function automatic real fit_gain(input integer n, input integer k, input integer m);
    return 256.0 * loop.fitted_gain(REF_PERIOD / (n + real'(k) / m), m, code_limit_now);
  endfunction

  function automatic integer channel_mhz(input integer n, input integer k, input integer m);
    return $rtoi(target_ghz(n, k, m) * 1000.0 + 0.5);
  endfunction

  // band B with f(B) >= target > f(B + 1) at vmid, -1 above band 0
  function automatic integer bracket(input real target);
    for (integer b = 0; b < 63; b = b + 1)
      if (loop.band_frequency(b) >= target && loop.band_frequency(b + 1) < target) return b;
    return loop.band_frequency(0) < target ? -1 : 63;
  endfunction

  // a 512-cycle count resolves 1/512 of the target, so bands whose distances differ by less
  // than 2.5 counts both pass
  function automatic bit nearer_band(input integer chosen, input real target);
    integer b;
    real    above;
    real    below;
    b = bracket(target);
    if (b < 0) return chosen == 0;
    if (b == 63) return chosen == 63;
    above = loop.band_frequency(b) - target;
    below = target - loop.band_frequency(b + 1);
    if (above - below < 2.5 / 512.0 * target && below - above < 2.5 / 512.0 * target)
      return chosen == b || chosen == b + 1;
    return chosen == (above <= below ? b : b + 1);
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // the residue that the DTC leaves at twice the gain tolerance, with INL and rounding
  function automatic real residue_limit(input integer n, input integer k, input integer m);
    return 2.0 * GAIN_TOLERANCE * REF_PERIOD / (n + real'(k) / m) * (m - 1) / m
           + loop.dtc_step * (3.0 + loop.inl_bow + loop.inl_segment) + 2.0;
  endfunction

  // start and run
  integer channel_n;
  integer channel_k;
  integer channel_m;
  integer start_cycle;
  integer start_gain_value;
  integer odd_before;

  task automatic write_channel(input integer n, input integer k, input integer m,
                               input integer start_gain, input integer code_limit, input integer mu);
    channel_n = n;
    channel_k = k;
    channel_m = m;
    start_gain_value = start_gain;
    write_register(ADDR_START_GAIN, 16'(start_gain));
    write_register(ADDR_CODE_LIMIT, 16'(code_limit));
    write_register(ADDR_LMS, 16'(mu));
    code_limit_now = code_limit;
    write_register(ADDR_DIVIDE, divide_word(n, k, m));
    nint_now = n;
  endtask

  task automatic enable_loop(input bit lms);
    mark();
    odd_before = loop.double_edges + loop.late_samples;
    start_cycle = cycle + 1;
    write_register(ADDR_CONTROL, {11'd0, lms, 4'b0001});
  endtask

  // runs until the state is one of the stop states or the cycle count is used up
  task automatic run_until(input logic [7:0] stop_states, input integer limit);
    integer begin_cycle;
    begin_cycle = cycle;
    while (!stop_states[state_now] && cycle - begin_cycle < limit) @(posedge clk);
  endtask

  task automatic run_cycles(input integer count);
    repeat (count) @(posedge clk);
  endtask

  // icarus 13 crashes on a default argument that names another argument, so both are given
  function automatic logic [7:0] states(input logic [2:0] first, input logic [2:0] second);
    logic [7:0] mask;
    mask = 8'd0;
    mask[first] = 1'b1;
    mask[second] = 1'b1;
    return mask;
  endfunction

  // checks of a finished cold start
  logic [15:0] status;
  logic [15:0] value;
  integer      lock_cycle;
  integer      chosen_band;
  real         gain_error;

  function automatic string expected_sequence(input bit calibrate);
    return calibrate ? "1,2,3,6,4,6,5" : "1,2,3,6,5";
  endfunction

  task automatic check_odd_events;
    check(loop.double_edges + loop.late_samples == odd_before,
          $sformatf("%0d odd loop events (divider edges unpaired or sense sample out of the cycle)",
                    loop.double_edges + loop.late_samples - odd_before));
    odd_before = loop.double_edges + loop.late_samples;
    check(track_violations == 0, $sformatf("%0d cycles with track not following the locked state",
                                           track_violations));
    track_violations = 0;
  endtask

  task automatic check_cold_start(input bit calibrate);
    integer locked_entry;
    integer acquire_entry;
    integer trim_ideal;
    real    target;
    real    pp;
    target = target_ghz(channel_n, channel_k, channel_m);

    // sequence and time
    check(output_violations == 0 && limit_violations == 0,
          $sformatf("%0d cycles with enable, preset, dtc or modsel wrong for the state, %0d above the code limit",
                    output_violations, limit_violations));
    check(trace_text() == expected_sequence(calibrate),
          $sformatf("states %s, expected %s", trace_text(), expected_sequence(calibrate)));
    locked_entry = entry_of(LOCKED);
    lock_cycle = locked_entry < 0 ? -1 : trace_cycle[locked_entry] - start_cycle;
    check(locked_entry >= 0 && lock_cycle <= LOCK_LIMIT,
          $sformatf("locked after %0d cycles, limit %0d", lock_cycle, LOCK_LIMIT));
    figure($sformatf("lock_us=%.2f", lock_cycle * REF_PERIOD * 1.0e-6));

    // band
    acquire_entry = entry_of(ACQUIRE);
    chosen_band = acquire_entry < 0 ? -1 : trace_band[acquire_entry];
    check(acquire_entry >= 0 && nearer_band(chosen_band, target),
          $sformatf("band %0d chosen for %.3f GHz, bracket %0d (%.3f) and %0d (%.3f GHz)",
                    chosen_band, target, bracket(target), loop.band_frequency(bracket(target)),
                    bracket(target) + 1, loop.band_frequency(bracket(target) + 1)));
    check(band == chosen_band, $sformatf("locked on band %0d, acquired on %0d", band, chosen_band));
    figure($sformatf("band=%0d", chosen_band));

    // trim centres the sense flop on the rest point; with the code table running the sense flop
    // alternates between the edges of a zone around the anchor, which must hold the rest point
    trim_ideal = $rtoi(16.5 + (-loop.pump_offset - loop.sense_offset) / loop.trim_step);
    read_register(ADDR_TRIM, value);
    check(value[4:0] === trim, $sformatf("trim register %0d, port %0d", value[4:0], trim));
    if (dut.table_active) begin
      read_register(ADDR_TABLE, value);
      check(value[15:11] <= trim_ideal + 2 && value[15:11] + value[10:8] + 2 >= trim_ideal,
            $sformatf("trim zone %0d to %0d, rest point wants %0d", value[15:11], value[15:11] + value[10:8],
                      trim_ideal));
      figure($sformatf("trim_zone=%0d+%0d", value[15:11], value[10:8]));
    end else begin
      check(trim >= trim_ideal - 2 && trim <= trim_ideal + 2,
            $sformatf("trim %0d, rest point wants %0d", trim, trim_ideal));
      figure($sformatf("trim=%0d", trim));
    end

    // hold the lock
    mark();
    run_cycles(HOLD_CYCLES);
    check(trace_length == 0, $sformatf("states %s while holding lock", trace_text()));
    check(output_violations == 0 && limit_violations == 0,
          $sformatf("%0d output and %0d code-limit violations while locked", output_violations,
                    limit_violations));
    read_register(ADDR_STATUS, status);
    check(status[10:8] === LOCKED && status[STATUS_LOCKED] === 1'b1 && status[STATUS_LOSS] === 1'b0
          && status[STATUS_LOCK_FAIL] === 1'b0 && status[STATUS_TRIM_DONE] === 1'b1
          && status[STATUS_CAL_FAIL] === 1'b0 && status[STATUS_REFUSED] === 1'b0,
          $sformatf("status %h after lock", status));
    if (calibrate)
      check(status[STATUS_CAL_DONE] === 1'b1, $sformatf("cal_done not set, status %h", status));
    read_register(ADDR_COUNT, value);
    check(value === 16'd256, $sformatf("count %0d in lock", value));
    pp = loop.error_max - loop.error_min;
    check(pp <= residue_limit(channel_n, channel_k, channel_m),
          $sformatf("phase error %.2f ps peak to peak in lock, limit %.2f", pp,
                    residue_limit(channel_n, channel_k, channel_m)));
    figure($sformatf("residue_pp_ps=%.2f", pp));

    // gain
    read_register(ADDR_GAIN, value);
    if (channel_k == 0) begin
      check(value === 16'(start_gain_value) && gain_changes == 0,
            $sformatf("gain %0d on an integer channel (start %0d, %0d changes)", value,
                      start_gain_value, gain_changes));
      figure($sformatf("gain=%0d", value));
    end else begin
      gain_error = (value - fit_gain(channel_n, channel_k, channel_m))
                   / fit_gain(channel_n, channel_k, channel_m);
      check(magnitude(gain_error) <= GAIN_TOLERANCE,
            $sformatf("gain %0d, %.2f %% from the fitted gain %.1f", value, gain_error * 100.0,
                      fit_gain(channel_n, channel_k, channel_m)));
      figure($sformatf("gain_error_pct=%.2f", gain_error * 100.0));
    end
    check_odd_events();
  endtask

  task automatic cold_start(input string name, input integer n, input integer k, input integer m,
                            input integer start_gain);
    begin_case(name);
    write_channel(n, k, m, start_gain, corner_code_limit[corner_index], 2);
    enable_loop(1'b1);
    run_until(states(LOCKED, HOLD), START_LIMIT);
    check_cold_start(k != 0);
    end_case();
  endtask

  // outputs and registers at their reset values
  task automatic check_reset_values(input string where);
    logic [15:0] expected [0:13];
    expected[0] = 16'h0000;
    expected[1] = 16'h051a;
    expected[2] = 16'h0020;
    expected[3] = 16'h0000;
    expected[4] = 16'h0002;
    expected[5] = 16'h0000;
    expected[6] = 16'h0000;
    expected[7] = 16'h0000;
    expected[8] = 16'h0000;
    expected[9] = 16'h01ff;
    expected[10] = 16'h0000;
    expected[11] = 16'h0010;
    expected[12] = 16'h8181;
    expected[13] = 16'h0000;
    check(enable === 1'b0 && preset === 1'b1 && band === 6'd32 && modsel === 3'd2 && dtc === 9'd0
          && icp === 2'd0 && trim === 5'd16,
          $sformatf("%s: outputs enable %b preset %b band %0d modsel %0d dtc %0d icp %0d trim %0d",
                    where, enable, preset, band, modsel, dtc, icp, trim));
    for (integer i = 0; i < 14; i = i + 1) begin
      read_register(4'(i), value);
      check(value === expected[i], $sformatf("%s: register %0d reads %h, reset value %h", where, i,
                                             value, expected[i]));
    end
  endtask

  // cases
  logic [15:0] prior;
  logic [15:0] gain_before;
  logic [5:0]  band_before;
  integer      expected_gain;

  task automatic registers_case;
    begin_case("registers");
    prepare(0);
    check_reset_values("after rst_n");
    write_register(ADDR_DIVIDE, 16'h0c3b);
    read_register(ADDR_DIVIDE, value);
    check(value === 16'h0c3b, $sformatf("divide reads %h", value));
    write_register(ADDR_PUMP, 16'hfffd);
    read_register(ADDR_PUMP, value);
    check(value === 16'h0001 && icp === 2'd1, $sformatf("pump reads %h, icp %0d", value, icp));
    write_register(ADDR_LMS, 16'hfff5);
    read_register(ADDR_LMS, value);
    check(value === 16'h0005, $sformatf("lms reads %h", value));
    write_register(ADDR_START_GAIN, 16'ha5c3);
    read_register(ADDR_START_GAIN, value);
    check(value === 16'ha5c3, $sformatf("start gain reads %h", value));
    write_register(ADDR_CODE_LIMIT, 16'hfe5b);
    read_register(ADDR_CODE_LIMIT, value);
    check(value === 16'h005b, $sformatf("code limit reads %h", value));
    write_register(ADDR_START_ACC, 16'hfff9);
    read_register(ADDR_START_ACC, value);
    check(value === 16'h0009, $sformatf("start acc reads %h", value));
    write_register(ADDR_TRIM, 16'hffe7);
    read_register(ADDR_TRIM, value);
    check(value === 16'h0010 && trim === 5'd16,
          $sformatf("trim in use reads %h, port %0d, after a start trim write in reset", value, trim));
    write_register(ADDR_TABLE, 16'hfffe);
    read_register(ADDR_TABLE, value);
    check(value === 16'h81f0, $sformatf("table reads %h after writing enable 0 and step 15", value));
    write_register(ADDR_TABLE, 16'h0081);
    write_register(ADDR_ENTRY, 16'hfffb);
    read_register(ADDR_ENTRY, value);
    check(value === 16'hb000, $sformatf("entry reads %h after selecting 11", value));
    write_register(ADDR_BAND, 16'hffea);
    write_register(ADDR_CONTROL, 16'h0020);
    check(band === 6'h2a, $sformatf("manual band %0d on the port", band));
    read_register(ADDR_CONTROL, value);
    check(value === 16'h0020, $sformatf("control reads %h", value));
    write_register(ADDR_CONTROL, 16'h0000);
    for (integer i = 5; i <= 7; i = i + 1) begin
      read_register(4'(i), prior);
      write_register(4'(i), 16'hffff);
      read_register(4'(i), value);
      check(value === prior, $sformatf("read-only register %0d changed to %h", i, value));
    end
    check(enable === 1'b0 && preset === 1'b1 && dut.state === RESET,
          "register writes leave the logic in reset");
    pulse_reset();
    @(negedge clk);
    #1;
    check_reset_values("after the second rst_n");
    end_case();
  endtask

  task automatic channels_case;
    for (integer n = 8; n <= 12; n = n + 1)
      for (integer k = 0; k < 5; k = k + 1) begin
        prepare(0);
        cold_start($sformatf("cold_start_tt_%0d", channel_mhz(n, k, 5)), n, k, 5,
                   tt_start_gain(n, k, 5));
      end
  endtask

  task automatic corners_case;
    for (integer index = 1; index < 3; index = index + 1) begin
      prepare(index);
      cold_start($sformatf("cold_start_%s_5100", corner_name[index]), 10, 1, 5,
                 tt_start_gain(10, 1, 5));
    end
  endtask

  // the table is scaled so that the target sits a fraction of a spacing below a band
  task automatic shifted_band_case(input string name, input real fraction);
    integer b;
    real    target;
    real    spot;
    prepare(0);
    target = target_ghz(10, 1, 5);
    b = bracket(target);
    spot = loop.band_frequency(b) - fraction * (loop.band_frequency(b) - loop.band_frequency(b + 1));
    loop.table_scale = target / spot;
    cold_start(name, 10, 1, 5, tt_start_gain(10, 1, 5));
  endtask

  task automatic cal_fail_case;
    integer fail_entry;
    begin_case("cal_fail_weak_dtc");
    prepare(0);
    loop.dtc_gain = 0.25;
    write_channel(8, 1, 5, tt_start_gain(8, 1, 5), 511, 4);
    enable_loop(1'b1);
    run_until(states(LOCKED, HOLD), START_LIMIT);
    // a failed calibration goes to locked without the second trim
    check(trace_text() == "1,2,3,6,4,5", $sformatf("states %s, expected 1,2,3,6,4,5", trace_text()));
    fail_entry = entry_of(LOCKED);
    check(fail_entry >= 0 && trace_cycle[fail_entry] - start_cycle <= LOCK_LIMIT,
          $sformatf("calibrate left after %0d cycles", fail_entry < 0 ? -1
                    : trace_cycle[fail_entry] - start_cycle));
    if (fail_entry >= 0) figure($sformatf("cal_fail_us=%.2f",
                                         (trace_cycle[fail_entry] - start_cycle) * REF_PERIOD * 1.0e-6));
    read_register(ADDR_STATUS, status);
    check(status[STATUS_CAL_FAIL] === 1'b1 && status[STATUS_CAL_DONE] === 1'b0,
          $sformatf("status %h, expected cal_fail", status));
    read_register(ADDR_GAIN, gain_before);
    figure($sformatf("gain=%0d", gain_before));
    mark();
    run_cycles(512);
    check(gain_changes == 0 && gain_now === gain_before,
          $sformatf("gain moved %0d times after cal_fail", gain_changes));
    check(trace_length == 0, $sformatf("states %s after cal_fail", trace_text()));
    check_odd_events();
    end_case();
  endtask

  // no band reaches 6.4 GHz once the table is scaled to put band 0 at the rail 10 % below it;
  // a divide write to 4.0 GHz then leaves hold
  task automatic no_band_case;
    integer hold_entry;
    begin_case("lock_fail_no_band");
    prepare(0);
    loop.table_scale = 0.9 * target_ghz(12, 4, 5) / loop.frequency(0, loop.vdd);
    write_channel(12, 4, 5, tt_start_gain(12, 4, 5), 511, 2);
    enable_loop(1'b1);
    run_until(states(HOLD, LOCKED), START_LIMIT);
    check(trace_text() == "1,2,3,7", $sformatf("states %s, expected 1,2,3,7", trace_text()));
    hold_entry = entry_of(HOLD);
    check(acquire_band_count >= 1 && acquire_band_count <= 2
          && (acquire_band_count == 1 ? acquire_bands[0] == 0
              : acquire_bands[1] == acquire_bands[0] - 1),
          $sformatf("%0d bands tried in acquire, first %0d", acquire_band_count, acquire_bands[0]));
    read_register(ADDR_STATUS, status);
    check(status[STATUS_LOCK_FAIL] === 1'b1 && status[STATUS_LOCKED] === 1'b0,
          $sformatf("status %h, expected lock_fail", status));
    if (hold_entry >= 0) figure($sformatf("hold_us=%.2f",
                                         (trace_cycle[hold_entry] - start_cycle) * REF_PERIOD * 1.0e-6));
    figure($sformatf("acquire_bands=%0d", acquire_band_count));
    mark();
    run_cycles(1000);
    check(trace_length == 0 && output_violations == 0,
          $sformatf("hold left (%s) or outputs wrong (%0d)", trace_text(), output_violations));

    // an accepted divide write leaves hold for band
    write_register(ADDR_START_GAIN, 16'(tt_start_gain(8, 0, 5)));
    mark();
    channel_n = 8;
    channel_k = 0;
    write_register(ADDR_DIVIDE, divide_word(8, 0, 5));
    nint_now = 8;
    run_cycles(2);
    check(state_now === BAND, $sformatf("state %0d after a divide write in hold, expected band",
                                        state_now));
    run_until(states(LOCKED, HOLD), START_LIMIT);
    check(trace_text() == "2,3,6,5", $sformatf("states %s after a divide write in hold, expected 2,3,6,5",
                                              trace_text()));
    read_register(ADDR_STATUS, status);
    check(status[STATUS_LOCKED] === 1'b1 && status[STATUS_REFUSED] === 1'b0,
          $sformatf("status %h after the divide write", status));
    check_odd_events();
    end_case();
  endtask

  // bands that barely tune leave a target half a spacing from both out of reach; one neighbour
  // is tried, then lock_fail, and enable low leaves hold
  task automatic neighbour_case;
    real target;
    begin_case("lock_fail_neighbour");
    prepare(0);
    target = target_ghz(10, 1, 5);
    // each band reaches a fifth of a spacing either side of vmid, rail to rail a little more
    loop.tuning_scale = 0.2 * (loop.band_frequency(bracket(target)) - loop.band_frequency(bracket(target) + 1))
                        / (loop.f_high[bracket(target)] - loop.f_low[bracket(target)]);
    loop.table_scale = target / (loop.band_frequency(bracket(target))
                                 - 0.5 * (loop.band_frequency(bracket(target))
                                          - loop.band_frequency(bracket(target) + 1)));
    write_channel(10, 1, 5, tt_start_gain(10, 1, 5), 511, 2);
    enable_loop(1'b1);
    run_until(states(HOLD, LOCKED), START_LIMIT);
    check(trace_text() == "1,2,3,7", $sformatf("states %s, expected 1,2,3,7", trace_text()));
    check(acquire_band_count == 2 && acquire_bands[1]
          == acquire_bands[0] + (loop.band_frequency(acquire_bands[0]) > target ? 1 : -1),
          $sformatf("bands %0d then %0d in acquire, the second must be toward the railed side",
                    acquire_bands[0], acquire_band_count > 1 ? acquire_bands[1] : -1));
    figure($sformatf("acquire_bands=%0d,%0d", acquire_bands[0],
                     acquire_band_count > 1 ? acquire_bands[1] : -1));
    read_register(ADDR_STATUS, status);
    check(status[STATUS_LOCK_FAIL] === 1'b1, $sformatf("status %h, expected lock_fail", status));
    mark();
    run_cycles(600);
    check(trace_length == 0, $sformatf("hold left (%s)", trace_text()));
    write_register(ADDR_CONTROL, 16'h0000);
    run_cycles(2);
    check(state_now === RESET && enable === 1'b0 && preset === 1'b1,
          $sformatf("state %0d after enable low in hold", state_now));
    read_register(ADDR_STATUS, status);
    check(status[STATUS_LOCK_FAIL] === 1'b0 && status[STATUS_LOSS] === 1'b0,
          $sformatf("status %h after enable low", status));
    check_odd_events();
    end_case();

    // back to hold, then rst_n there and a new cold start on the unscaled table
    begin_case("reset_in_hold");
    enable_loop(1'b1);
    run_until(states(HOLD, LOCKED), START_LIMIT);
    check(trace_text() == "1,2,3,7", $sformatf("states %s on the second start, expected 1,2,3,7",
                                              trace_text()));
    run_cycles(20);
    @(negedge clk);
    #300 rst_n = 1'b0;
    #100;
    check(enable === 1'b0 && preset === 1'b1 && dtc === 9'd0 && band === 6'd32 && trim === 5'd16,
          "outputs not reset while rst_n is low in hold");
    #300 rst_n = 1'b1;
    @(negedge clk);
    #1;
    check_reset_values("rst_n in hold");
    loop.defaults();
    write_channel(10, 1, 5, tt_start_gain(10, 1, 5), 511, 2);
    enable_loop(1'b1);
    run_until(states(LOCKED, HOLD), START_LIMIT);
    check_cold_start(1'b1);
    end_case();
  endtask

  // a sense flop stuck high gives no decision point, so calibration cannot succeed
  task automatic sense_stuck_case;
    integer end_entry;
    begin_case("cal_fail_sense_stuck");
    prepare(0);
    loop.sense_stuck = 1;
    write_channel(10, 1, 5, $rtoi(0.9 * tt_start_gain(10, 1, 5)), 511, 2);
    enable_loop(1'b1);
    run_until(states(LOCKED, HOLD), START_LIMIT);
    end_entry = entry_of(LOCKED);
    check(end_entry >= 0 && trace_cycle[end_entry] - start_cycle <= LOCK_LIMIT,
          $sformatf("states %s, calibrate not left within %0d cycles", trace_text(), LOCK_LIMIT));
    read_register(ADDR_STATUS, status);
    check(status[STATUS_CAL_FAIL] === 1'b1 && status[STATUS_CAL_DONE] === 1'b0,
          $sformatf("status %h with the sense flop stuck, expected cal_fail", status));
    read_register(ADDR_GAIN, value);
    if (end_entry >= 0) figure($sformatf("lock_us=%.2f", (trace_cycle[end_entry] - start_cycle)
                                                         * REF_PERIOD * 1.0e-6));
    figure($sformatf("status=%h line_error_pct=%.2f trim=%0d", status,
                     (value - bench_gain(10, 1, 5)) / bench_gain(10, 1, 5) * 100.0, trim));
    end_case();
  endtask

  // integer channel, refused writes on it, then the switch to 5.1 GHz
  task automatic integer_case;
    logic [15:0] bad [0:5];
    prepare(0);
    cold_start("integer_5000", 10, 0, 5, $rtoi(1.06 * tt_start_gain(10, 0, 5)));

    begin_case("refused_writes");
    bad[0] = divide_word(7, 0, 5);
    bad[1] = divide_word(13, 0, 5);
    bad[2] = divide_word(10, 0, 1);
    bad[3] = divide_word(10, 0, 17);
    bad[4] = divide_word(10, 5, 5);
    bad[5] = divide_word(10, 7, 5);
    for (integer i = 0; i < 6; i = i + 1) begin
      read_register(ADDR_GAIN, gain_before);
      band_before = band;
      mark();
      write_register(ADDR_DIVIDE, bad[i]);
      read_register(ADDR_STATUS, status);
      check(status[STATUS_REFUSED] === 1'b1, $sformatf("divide %h not refused, status %h", bad[i],
                                                       status));
      read_register(ADDR_DIVIDE, value);
      check(value === divide_word(10, 0, 5), $sformatf("divide reads %h after refusing %h", value,
                                                       bad[i]));
      run_cycles(300);
      read_register(ADDR_STATUS, status);
      check(trace_length == 0 && status[10:8] === LOCKED && band === band_before
            && gain_changes == 0 && gain_now === gain_before && status[STATUS_LOSS] === 1'b0,
            $sformatf("refusing %h disturbed the loop (states %s, band %0d, gain changes %0d)",
                      bad[i], trace_text(), band, gain_changes));
    end
    end_case();

    begin_case("integer_to_5100");
    read_register(ADDR_GAIN, gain_before);
    mark();
    odd_before = loop.double_edges + loop.late_samples;
    start_cycle = cycle + 1;
    channel_k = 1;
    write_register(ADDR_DIVIDE, divide_word(10, 1, 5));
    run_cycles(RESCALE_CYCLES);
    read_register(ADDR_GAIN, value);
    expected_gain = (gain_before * 50 + 25) / 51;
    check(value >= expected_gain - 1 && value <= expected_gain + 1,
          $sformatf("gain %0d after 5.0 to 5.1 GHz, expected %0d", value, expected_gain));
    read_register(ADDR_STATUS, status);
    check(status[STATUS_REFUSED] === 1'b0, $sformatf("refused still set, status %h", status));
    run_until(states(LOCKED, HOLD), START_LIMIT);
    check(trace_text() == HOP_SEQUENCE, $sformatf("states %s, expected %s", trace_text(), HOP_SEQUENCE));
    check_relock();
    end_case();
  endtask

  // checks of a relock after a divide write, sharing the cold start's lock checks
  task automatic check_relock;
    real target;
    integer acquire_entry;
    integer locked_entry;
    target = target_ghz(channel_n, channel_k, channel_m);
    locked_entry = entry_of(LOCKED);
    lock_cycle = locked_entry < 0 ? -1 : trace_cycle[locked_entry] - start_cycle;
    check(locked_entry >= 0 && lock_cycle <= LOCK_LIMIT,
          $sformatf("relocked after %0d cycles, limit %0d", lock_cycle, LOCK_LIMIT));
    figure($sformatf("relock_us=%.2f", lock_cycle * REF_PERIOD * 1.0e-6));
    acquire_entry = entry_of(ACQUIRE);
    chosen_band = acquire_entry < 0 ? -1 : trace_band[acquire_entry];
    check(nearer_band(chosen_band, target), $sformatf("band %0d chosen for %.3f GHz", chosen_band,
                                                      target));
    figure($sformatf("band=%0d", chosen_band));
    mark();
    run_cycles(HOLD_CYCLES);
    check(trace_length == 0, $sformatf("states %s while holding lock", trace_text()));
    read_register(ADDR_STATUS, status);
    check(status[10:8] === LOCKED && status[STATUS_LOSS] === 1'b0 && status[STATUS_CAL_FAIL] === 1'b0
          && (channel_k == 0 || status[STATUS_CAL_DONE] === 1'b1),
          $sformatf("status %h after relock", status));
    read_register(ADDR_GAIN, value);
    if (channel_k != 0) begin
      gain_error = (value - fit_gain(channel_n, channel_k, channel_m))
                   / fit_gain(channel_n, channel_k, channel_m);
      check(magnitude(gain_error) <= GAIN_TOLERANCE,
            $sformatf("gain %0d, %.2f %% from the fitted gain %.1f", value, gain_error * 100.0,
                      fit_gain(channel_n, channel_k, channel_m)));
      figure($sformatf("gain_error_pct=%.2f", gain_error * 100.0));
    end
    check_odd_events();
  endtask

  // cycles from the divide write to the state after acquire and to locked, and the band counts
  integer hop_settle;
  integer hop_lock;
  integer hop_counts;

  function automatic integer state_after(input logic [2:0] state);
    integer index;
    index = entry_of(state);
    return index < 0 || index + 1 >= trace_length ? -1 : trace_cycle[index + 1] - start_cycle;
  endfunction

  task automatic hop_figures;
    hop_settle = state_after(ACQUIRE);
    hop_lock = entry_of(LOCKED) < 0 ? -1 : trace_cycle[entry_of(LOCKED)] - start_cycle;
    hop_counts = band_counts;
    figure($sformatf("band_counts=%0d settle_cycles=%0d hop_cycles=%0d", hop_counts, hop_settle, hop_lock));
  endtask

  // divide writes while locked (S3): G rescaled by P_old / P_new, band re-entered, no loss_of_lock
  task automatic change_channel(input integer n, input integer k, input integer m);
    string  expected_states;
    integer p_old;
    integer p_new;
    integer step;
    read_register(ADDR_LMS, value);
    step = 1 << value[2:0];
    p_old = channel_n * channel_m + channel_k;
    p_new = n * m + k;
    read_register(ADDR_GAIN, gain_before);
    mark();
    odd_before = loop.double_edges + loop.late_samples;
    start_cycle = cycle + 1;
    channel_n = n;
    channel_k = k;
    channel_m = m;
    nint_now = n;
    write_register(ADDR_DIVIDE, divide_word(n, k, m));
    run_cycles(2);
    check(state_now === BAND, $sformatf("state %0d after the divide write, expected band", state_now));
    run_cycles(RESCALE_CYCLES);
    read_register(ADDR_GAIN, value);
    expected_gain = (gain_before * p_old + p_new / 2) / p_new;
    check(value + step + 1 >= expected_gain && value <= expected_gain + step + 1,
          $sformatf("gain %0d after the write, expected %0d (%0d * %0d / %0d)", value, expected_gain,
                    gain_before, p_old, p_new));
    run_until(states(LOCKED, HOLD), START_LIMIT);
    // icarus 13 crashes on a conditional between two string parameters, so the choice goes
    // through a variable
    expected_states = HOP_SEQUENCE;
    if (k == 0) expected_states = INTEGER_HOP_SEQUENCE;
    check(trace_text() == expected_states, $sformatf("states %s, expected %s", trace_text(), expected_states));
    hop_figures();
    check_relock();
  endtask

  // a hop that the counts place within two bands must settle in a few microseconds, one count of
  // HOP_COUNT_CYCLES each and acquire within HOP_ACQUIRE_LIMIT, and lock well inside a cold start; a
  // target further away runs the whole search, seven counts after the hop's two
  localparam integer HOP_COUNT_CYCLES = 576;
  localparam integer HOP_ACQUIRE_LIMIT = 1300;
  localparam integer HOP_LOCK_LIMIT = 6000;
  localparam integer SEARCH_COUNTS = 7;

  task automatic hop_case(input string name, input integer n, input integer k, input integer m,
                          input integer counts);
    begin_case(name);
    change_channel(n, k, m);
    if (counts > 0) begin
      check(hop_counts == counts, $sformatf("%0d band counts, expected %0d", hop_counts, counts));
      check(hop_settle > 0 && hop_settle <= HOP_ACQUIRE_LIMIT + counts * HOP_COUNT_CYCLES,
            $sformatf("acquire left %0d cycles after the write, limit %0d", hop_settle,
                      HOP_ACQUIRE_LIMIT + counts * HOP_COUNT_CYCLES));
      check(hop_lock > 0 && hop_lock <= HOP_LOCK_LIMIT,
            $sformatf("locked %0d cycles after the write, limit %0d", hop_lock, HOP_LOCK_LIMIT));
    end else begin
      check(hop_counts == 2 + SEARCH_COUNTS, $sformatf("%0d band counts, the hop's two and the whole search expected",
                                                       hop_counts));
    end
    end_case();
  endtask

  // a second divide write while the first hop calibrates rescales the G it holds and restarts the hop
  task automatic hop_calibrate_case;
    integer p_old;
    integer p_new;
    integer step;
    begin_case("hop_during_calibrate");
    read_register(ADDR_LMS, value);
    step = 1 << value[2:0];
    mark();
    odd_before = loop.double_edges + loop.late_samples;
    start_cycle = cycle + 1;
    channel_n = 10;
    channel_k = 3;
    channel_m = 5;
    write_register(ADDR_DIVIDE, divide_word(10, 3, 5));
    run_until(states(CALIBRATE, HOLD), START_LIMIT);
    run_cycles(600);
    check(state_now === CALIBRATE && trace_text() == "2,3,4",
          $sformatf("states %s before the second write, expected 2,3,4 and still calibrating", trace_text()));
    p_old = 10 * 5 + 3;
    p_new = 10 * 5 + 4;
    read_register(ADDR_GAIN, gain_before);
    mark();
    start_cycle = cycle + 1;
    channel_k = 4;
    write_register(ADDR_DIVIDE, divide_word(10, 4, 5));
    run_cycles(RESCALE_CYCLES);
    read_register(ADDR_GAIN, value);
    expected_gain = (gain_before * p_old + p_new / 2) / p_new;
    check(value + step + 1 >= expected_gain && value <= expected_gain + step + 1,
          $sformatf("gain %0d after the write in calibrate, expected %0d (%0d * %0d / %0d)", value,
                    expected_gain, gain_before, p_old, p_new));
    run_until(states(LOCKED, HOLD), START_LIMIT);
    check(trace_text() == HOP_SEQUENCE, $sformatf("states %s after the second write, expected %s", trace_text(),
                                                  HOP_SEQUENCE));
    hop_figures();
    check(hop_counts == 2 && hop_lock > 0 && hop_lock <= HOP_LOCK_LIMIT,
          $sformatf("%0d band counts and locked %0d cycles after the second write", hop_counts, hop_lock));
    check_relock();
    end_case();
  endtask

  task automatic channel_change_case;
    prepare(0);
    cold_start("change_start_5100", 10, 1, 5, tt_start_gain(10, 1, 5));
    hop_case("hop_5100_to_5200_neighbour", 10, 2, 5, 2);
    hop_case("hop_5200_to_5188_inside", 10, 3, 8, 1);
    hop_case("hop_5188_to_5700_search", 11, 2, 5, 0);
    begin_case("change_5700_to_5214");
    change_channel(10, 3, 7);
    end_case();
    hop_calibrate_case();
    hop_case("hop_5400_to_5500_integer", 11, 0, 5, 2);
    hop_case("hop_5500_to_5750_two_bands", 11, 1, 2, 3);
  endtask

  // a frequency step far beyond one band's tuning
  task automatic loss_case;
    integer band_start;
    prepare(0);
    cold_start("loss_start_5100", 10, 1, 5, tt_start_gain(10, 1, 5));
    begin_case("loss_of_lock_recovery");
    band_start = band;
    mark();
    odd_before = loop.double_edges + loop.late_samples;
    start_cycle = cycle + 1;
    loop.table_scale = 1.15;
    run_until(states(BAND, BAND), 2000);
    read_register(ADDR_STATUS, status);
    check(status[STATUS_LOSS] === 1'b1, $sformatf("loss_of_lock not set, status %h", status));
    check(trace_length >= 1 && trace_state[0] == BAND,
          $sformatf("states %s after the step, expected band first", trace_text()));
    figure($sformatf("band_us=%.2f", (cycle - start_cycle) * REF_PERIOD * 1.0e-6));
    run_until(states(LOCKED, HOLD), START_LIMIT);
    check(trace_text() == "2,3,6,4,6,5", $sformatf("states %s, expected 2,3,6,4,6,5", trace_text()));
    check(band != band_start, $sformatf("relocked on the old band %0d", band));
    read_register(ADDR_STATUS, status);
    check(status[STATUS_LOSS] === 1'b1 && status[STATUS_LOCKED] === 1'b1,
          $sformatf("status %h after the relock, loss_of_lock must stay", status));
    odd_before = loop.double_edges + loop.late_samples;
    check_relock_keep_loss();
    end_case();
  endtask

  task automatic check_relock_keep_loss;
    integer locked_entry;
    locked_entry = entry_of(LOCKED);
    lock_cycle = locked_entry < 0 ? -1 : trace_cycle[locked_entry] - start_cycle;
    figure($sformatf("relock_us=%.2f band=%0d", lock_cycle * REF_PERIOD * 1.0e-6, band));
    check(nearer_band(band, target_ghz(channel_n, channel_k, channel_m)),
          $sformatf("band %0d after the step", band));
    mark();
    run_cycles(HOLD_CYCLES);
    check(trace_length == 0, $sformatf("states %s while holding the relock", trace_text()));
    read_register(ADDR_GAIN, value);
    gain_error = (value - fit_gain(channel_n, channel_k, channel_m))
                 / fit_gain(channel_n, channel_k, channel_m);
    check(magnitude(gain_error) <= GAIN_TOLERANCE,
          $sformatf("gain %0d, %.2f %% from the fitted gain", value, gain_error * 100.0));
  endtask

  // rst_n in every state, each followed by a new start
  task automatic reset_case;
    logic [2:0] order [0:6];
    order[0] = RESET;
    order[1] = BIAS;
    order[2] = BAND;
    order[3] = ACQUIRE;
    order[4] = TRIM;
    order[5] = CALIBRATE;
    order[6] = LOCKED;
    begin_case("reset_in_every_state");
    prepare(0);
    for (integer i = 0; i < 7; i = i + 1) begin
      write_channel(10, 1, 5, tt_start_gain(10, 1, 5), 511, 2);
      write_register(ADDR_PUMP, 16'h0002);
      write_register(ADDR_TRIM, 16'h0005);
      if (order[i] != RESET) begin
        enable_loop(1'b1);
        run_until(states(order[i], order[i]), START_LIMIT);
        run_cycles(20);
        check(state_now === order[i], $sformatf("state %0d, expected %0d before rst_n (states %s)",
                                                state_now, order[i], trace_text()));
      end
      @(negedge clk);
      #300 rst_n = 1'b0;
      #100;
      check(enable === 1'b0 && preset === 1'b1 && dtc === 9'd0 && band === 6'd32 && trim === 5'd16
            && icp === 2'd0, $sformatf("outputs not reset while rst_n is low in state %0d", order[i]));
      #300 rst_n = 1'b1;
      @(negedge clk);
      #1;
      check_reset_values($sformatf("rst_n in state %0d", order[i]));
    end
    write_channel(10, 1, 5, tt_start_gain(10, 1, 5), 511, 2);
    enable_loop(1'b1);
    run_until(states(LOCKED, HOLD), START_LIMIT);
    check_cold_start(1'b1);
    end_case();
  endtask

  // start field: band, acc, G and trim loaded, valid codes and preset low at the first edge
  localparam real BOOT_PERIOD = 200.0;

  function automatic integer expected_code(input integer acc_value);
    integer code;
    code = (start_gain_value * (channel_m - 1 - acc_value) + 128) / 256;
    return code > code_limit_now ? code_limit_now : code;
  endfunction

  task automatic start_field(input integer n, input integer k, input integer m, input integer acc_start,
                             input integer limit, input logic [1:0] target, input logic [5:0] band_start,
                             input bit fast_boot);
    integer acc_model;
    integer carry;
    prepare(0);
    channel_n = n;
    channel_k = k;
    channel_m = m;
    start_gain_value = $rtoi(bench_gain(n, k, m) + 0.5);
    code_limit_now = limit;

    // a transistor deck writes the registers with fast edges, then starts the reference
    if (fast_boot) begin
      @(negedge clk);
      #1 half_period = BOOT_PERIOD / 2.0;
    end
    write_register(ADDR_DIVIDE, divide_word(n, k, m));
    nint_now = n;
    write_register(ADDR_BAND, {10'd0, band_start});
    write_register(ADDR_START_GAIN, 16'(start_gain_value));
    write_register(ADDR_CODE_LIMIT, 16'(limit));
    write_register(ADDR_START_ACC, 16'(acc_start));
    write_register(ADDR_TRIM, 16'(5'd9 + 5'(acc_start)));
    @(negedge clk);
    addr = ADDR_CONTROL;
    wdata = {12'd0, target, 2'b11};
    write = 1'b1;
    #1 half_period = REF_PERIOD / 2.0;
    @(posedge clk);
    @(negedge clk);
    write = 1'b0;
    addr = ADDR_GAIN;

    // first rising edge after the write
    @(posedge clk);
    carry = acc_start + k >= m ? 1 : 0;
    check((^{enable, preset, band, modsel, dtc, icp, trim}) !== 1'bx,
          $sformatf("outputs unknown at the first edge after a start into %0d", target));
    check(preset === 1'b0 && enable === 1'b1,
          $sformatf("preset %b and enable %b at the first edge after start", preset, enable));
    check(modsel === 3'(n - 8 + carry),
          $sformatf("modsel %0d at the first edge, expected %0d", modsel, n - 8 + carry));
    check(dtc === 9'(expected_code(acc_start)),
          $sformatf("dtc %0d at the first edge, expected %0d", dtc, expected_code(acc_start)));
    check(band === band_start && trim === 5'd9 + 5'(acc_start),
          $sformatf("band %0d and trim %0d not loaded from the registers", band, trim));

    // codes of the following cycles, short of the first lock window
    acc_model = (acc_start + k) % m;
    repeat (60) begin
      @(posedge clk);
      check(dtc === 9'(expected_code(acc_model)),
            $sformatf("dtc %0d, expected %0d for acc %0d", dtc, expected_code(acc_model), acc_model));
      check(modsel === 3'(n - 8 + (acc_model + k >= m ? 1 : 0)),
            $sformatf("modsel %0d for acc %0d", modsel, acc_model));
      acc_model = (acc_model + k) % m;
    end
    read_register(ADDR_STATUS, status);
    check(status === (target == 2'd2 ? 16'h0581 : 16'h0300), $sformatf("status %h after start", status));
    read_register(ADDR_GAIN, value);
    check(value === 16'(start_gain_value), $sformatf("gain %0d, start gain %0d", value,
                                                     start_gain_value));
  endtask

  task automatic start_field_case;
    begin_case("start_field");
    start_field(10, 1, 5, 0, 511, 2'd1, 6'd18, 1'b0);
    start_field(8, 1, 5, 3, 511, 2'd1, 6'd26, 1'b0);
    start_field(9, 2, 5, 4, 511, 2'd2, 6'd22, 1'b0);
    start_field(11, 4, 5, 2, 511, 2'd1, 6'd13, 1'b0);
    start_field(12, 4, 5, 1, 511, 2'd2, 6'd11, 1'b0);
    start_field(12, 0, 5, 0, 511, 2'd1, 6'd13, 1'b0);
    start_field(8, 3, 7, 6, 511, 2'd1, 6'd27, 1'b0);
    start_field(10, 5, 16, 9, 511, 2'd2, 6'd19, 1'b0);
    start_field(11, 1, 2, 1, 511, 2'd1, 6'd15, 1'b0);
    start_field(12, 15, 16, 15, 511, 2'd1, 6'd10, 1'b0);
    start_field(10, 1, 5, 3, 511, 2'd1, 6'd18, 1'b1);
    start_field(10, 1, 5, 2, 511, 2'd2, 6'd18, 1'b1);
    start_field(8, 1, 5, 0, 120, 2'd1, 6'd26, 1'b0);
    start_field(10, 3, 5, 4, 90, 2'd2, 6'd17, 1'b0);
    end_case();
  endtask

  // code table: each accumulator value keeps its own code, anchored at acc = M - 1
  localparam real    RESIDUE_BUDGET = 2.0;
  localparam integer TABLE_WINDOW = 256;
  localparam integer TABLE_WINDOWS = 24;
  localparam integer TABLE_CLEAN_WINDOWS = 8;
  localparam integer TABLE_HOLD = 2048;
  localparam integer ZONE_LIMIT = 7;
  localparam integer PATTERN_WINDOWS = 12;

  integer table_converged;
  real    table_residue;

  // the entry register holds the valid bit in 11 and the code in 8:0; -1 stands for no code
  task automatic read_code(input integer entry, output integer code);
    write_register(ADDR_ENTRY, 16'(entry));
    read_register(ADDR_ENTRY, value);
    code = value[15:12] !== 4'(entry) ? -2 : (value[11] ? integer'(value[8:0]) : -1);
  endtask

  // windows of TABLE_WINDOW cycles from the call; the table has converged at the end of the last
  // window whose residue is over the budget, which must leave TABLE_CLEAN_WINDOWS clean windows,
  // and a hold after the windows must stay within the budget
  task automatic table_convergence(input integer from_cycle, input real budget, input integer windows);
    integer last_over;
    integer begin_cycle;
    last_over = -1;
    begin_cycle = cycle;
    for (integer w = 0; w < windows; w = w + 1) begin
      loop.clear_record();
      run_cycles(TABLE_WINDOW);
      if (loop.error_max - loop.error_min > budget) last_over = w;
    end
    table_converged = begin_cycle - from_cycle + (last_over + 1) * TABLE_WINDOW;
    check(last_over < windows - TABLE_CLEAN_WINDOWS,
          $sformatf("residue over %.2f ps in window %0d of %0d (%0d cycles each)", budget,
                    last_over, windows, TABLE_WINDOW));
    loop.clear_record();
    run_cycles(TABLE_HOLD);
    table_residue = loop.error_max - loop.error_min;
    check(table_residue <= budget,
          $sformatf("residue %.2f ps peak to peak over %0d cycles after the table settled, budget %.2f",
                    table_residue, TABLE_HOLD, budget));
  endtask

  // a cold start whose locked state is entered with the table running
  integer locked_cycle;

  task automatic table_cold_start(input integer n, input integer k, input integer m,
                                  input integer start_gain);
    integer locked_entry;
    write_channel(n, k, m, start_gain, corner_code_limit[corner_index], 2);
    anchor_acc_now = m - 1;
    enable_loop(1'b1);
    run_until(states(LOCKED, HOLD), START_LIMIT);
    check(trace_text() == expected_sequence(1'b1),
          $sformatf("states %s, expected %s", trace_text(), expected_sequence(1'b1)));
    locked_entry = entry_of(LOCKED);
    locked_cycle = locked_entry < 0 ? cycle : trace_cycle[locked_entry];
    lock_cycle = locked_entry < 0 ? -1 : locked_cycle - start_cycle;
    check(locked_entry >= 0 && lock_cycle <= LOCK_LIMIT,
          $sformatf("locked after %0d cycles, limit %0d", lock_cycle, LOCK_LIMIT));
    figure($sformatf("lock_us=%.2f", lock_cycle * REF_PERIOD * 1.0e-6));
  endtask

  // a start into acquire on the nearer band, which runs trim, calibrate and trim as a cold start does
  task automatic table_start_acquire(input integer n, input integer k, input integer m,
                                     input integer start_gain);
    integer b;
    integer locked_entry;
    real    target;
    target = target_ghz(n, k, m);
    b = bracket(target);
    if (b < 63 && loop.band_frequency(b) - target > target - loop.band_frequency(b + 1)) b = b + 1;
    channel_n = n;
    channel_k = k;
    channel_m = m;
    start_gain_value = start_gain;
    write_register(ADDR_DIVIDE, divide_word(n, k, m));
    nint_now = n;
    write_register(ADDR_BAND, 16'(b));
    write_register(ADDR_START_GAIN, 16'(start_gain));
    write_register(ADDR_CODE_LIMIT, 16'(code_limit_now));
    anchor_acc_now = m - 1;
    mark();
    odd_before = loop.double_edges + loop.late_samples;
    start_cycle = cycle + 1;
    write_register(ADDR_CONTROL, 16'h0017);
    run_until(states(LOCKED, HOLD), START_LIMIT);
    check(trace_text() == "3,6,4,6,5", $sformatf("states %s, expected 3,6,4,6,5", trace_text()));
    locked_entry = entry_of(LOCKED);
    locked_cycle = locked_entry < 0 ? cycle : trace_cycle[locked_entry];
    figure($sformatf("start_to_lock_us=%.2f", (locked_cycle - start_cycle) * REF_PERIOD * 1.0e-6));
  endtask

  // codes of every entry, read through the register port; icarus 13 filled the wrong elements
  // when the array element itself was the output argument, so each entry goes through one integer
  integer codes [0:15];

  task automatic read_codes(input integer m);
    integer code;
    for (integer i = 0; i < m; i = i + 1) begin
      read_code(i, code);
      codes[i] = code;
    end
  endtask

  function automatic string codes_text(input integer m);
    string text;
    text = "";
    for (integer i = 0; i < m; i = i + 1)
      text = {text, $sformatf("%0d", codes[i]), i + 1 < m ? "," : ""};
    return text;
  endfunction

  // G against the fitted gain, and the running sums of the slope against the table they stand for
  task automatic check_table_gain;
    integer moment;
    integer norm;
    integer weight;
    read_register(ADDR_GAIN, value);
    gain_error = (value - fit_gain(channel_n, channel_k, channel_m)) / fit_gain(channel_n, channel_k, channel_m);
    check(magnitude(gain_error) <= GAIN_TOLERANCE,
          $sformatf("gain %0d, %.2f %% from the fitted gain %.1f", value, gain_error * 100.0,
                    fit_gain(channel_n, channel_k, channel_m)));
    figure($sformatf("gain_error_pct=%.2f line_error_pct=%.2f", gain_error * 100.0,
                     (value - bench_gain(channel_n, channel_k, channel_m))
                     / bench_gain(channel_n, channel_k, channel_m) * 100.0));
    read_register(ADDR_TABLE, value);
    figure($sformatf("trim_zone=%0d+%0d", value[15:11], value[10:8]));
    read_register(ADDR_STATUS, status);
    check(status[10:8] === LOCKED && status[STATUS_CAL_DONE] === 1'b1 && status[STATUS_CAL_FAIL] === 1'b0
          && status[STATUS_LOSS] === 1'b0 && dut.table_active,
          $sformatf("status %h, table %0d with the table running", status, dut.table_active));
    check(output_violations == 0 && limit_violations == 0,
          $sformatf("%0d output and %0d code-limit violations", output_violations, limit_violations));
    read_codes(channel_m);
    moment = 0;
    norm = 0;
    for (integer i = 0; i < channel_m; i = i + 1) begin
      weight = channel_m - 1 - i;
      check(codes[i] >= 0, $sformatf("entry %0d holds no code (%0d)", i, codes[i]));
      moment = moment + weight * codes[i];
      norm = norm + weight * weight;
    end
    check(moment == dut.fit_sum && norm == dut.fit_norm,
          $sformatf("slope sums %0d and %0d, the table's codes give %0d and %0d", dut.fit_sum,
                    dut.fit_norm, moment, norm));
    figure($sformatf("codes=%s", codes_text(channel_m)));
  endtask

  // the residue that the table can hold every entry to is the width of its zone
  function automatic real zone_bound;
    return dut.zone_width * loop.trim_step;
  endfunction

  // a DTC whose coarse segments from first_segment up are 8 ps late, with fine-bit errors; the
  // boundary is placed where no code in use falls into the 8 ps gap it opens
  task automatic table_step_case(input integer index, input integer first_segment, input real start,
                                 input string suffix);
    begin_case($sformatf("table_step_%s_5100%s", corner_name[index], suffix));
    prepare(index);
    for (integer i = first_segment; i < 8; i = i + 1) loop.segment_offset[i] = 8.0;
    loop.bit_error[5] = -1.5;
    loop.bit_error[3] = 0.8;
    code_limit_now = corner_code_limit[index];
    if (suffix == "") table_cold_start(10, 1, 5, $rtoi(start * bench_gain(10, 1, 5) + 0.5));
    else table_start_acquire(10, 1, 5, $rtoi(start * fit_gain(10, 1, 5) + 0.5));
    table_convergence(locked_cycle, RESIDUE_BUDGET, TABLE_WINDOWS);
    figure($sformatf("table_cycles=%0d residue_pp_ps=%.2f", table_converged, table_residue));
    check_table_gain();
    check_odd_events();
    end_case();
  endtask

  // segments from first_segment up late by late ps, so that the ideal delay of x = M - 1 - acc at
  // 5.1 GHz falls into the gap at the boundary, where no code serves it; the table must lift every
  // code, the anchor's too, until no ideal delay is left in a gap
  task automatic table_gap_case(input integer index, input integer first_segment, input real late,
                                input integer x, input real start, input string suffix);
    real target;
    begin_case($sformatf("table_gap_%s_5100%s", corner_name[index], suffix));
    prepare(index);
    for (integer i = first_segment; i < 8; i = i + 1) loop.segment_offset[i] = late;
    loop.bit_error[5] = -1.5;
    loop.bit_error[3] = 0.8;
    code_limit_now = corner_code_limit[index];
    target = loop.dtc_delay(0) + x * REF_PERIOD / 10.2 / 5.0;
    check(loop.dtc_delay(64 * first_segment - 1) < target && loop.dtc_delay(64 * first_segment) > target,
          $sformatf("codes %0d and %0d at %.2f and %.2f ps do not bracket %.2f ps", 64 * first_segment - 1,
                    64 * first_segment, loop.dtc_delay(64 * first_segment - 1),
                    loop.dtc_delay(64 * first_segment), target));
    anchor_cycles = 0;
    anchor_violations = 0;
    if (suffix == "") table_cold_start(10, 1, 5, $rtoi(start * bench_gain(10, 1, 5) + 0.5));
    else table_start_acquire(10, 1, 5, $rtoi(start * fit_gain(10, 1, 5) + 0.5));
    table_convergence(locked_cycle, RESIDUE_BUDGET, TABLE_WINDOWS);
    figure($sformatf("table_cycles=%0d residue_pp_ps=%.2f lifts=%0d", table_converged, table_residue,
                     dut.lift_count));
    check(dut.lift_count > 0, "the table was never lifted");
    check(anchor_violations == 0, $sformatf("%0d of %0d anchor cycles with a code other than the lift",
                                            anchor_violations, anchor_cycles));
    check_table_gain();
    check_odd_events();
    end_case();
    anchor_acc_now = -1;
  endtask

  // a step of the sense flop's offset moves every edge against the decision points at once, as the
  // loop's own settling does when the locked table starts again or is lifted; the zone must follow
  // the anchor and no entry may leave its code, for a step either way
  localparam real    DRIFT_UP = 2.0;
  localparam real    DRIFT_DOWN = -3.5;
  localparam integer DRIFT_CYCLES = 2048;

  task automatic table_drift_case(input integer index, input integer n, input integer k);
    integer settled [0:15];
    string  settled_text;
    integer moved_entries;
    integer zone_before;
    integer zone_moved;
    real    drift;
    begin_case($sformatf("table_drift_%s_%0d", corner_name[index], channel_mhz(n, k, 5)));
    prepare(index);
    code_limit_now = corner_code_limit[index];
    table_start_acquire(n, k, 5, $rtoi(fit_gain(n, k, 5) + 0.5));
    table_convergence(locked_cycle, RESIDUE_BUDGET, TABLE_WINDOWS);
    read_codes(5);
    for (integer i = 0; i < 5; i = i + 1) settled[i] = codes[i];
    settled_text = codes_text(5);
    figure($sformatf("settled_residue_ps=%.2f settled_codes=%s", table_residue, settled_text));
    for (integer step = 0; step < 2; step = step + 1) begin
      drift = step == 0 ? DRIFT_UP : DRIFT_DOWN;
      zone_before = integer'(dut.zone_trim);
      loop.sense_offset = loop.sense_offset + drift;
      loop.clear_record();
      run_cycles(DRIFT_CYCLES);
      read_codes(5);
      moved_entries = 0;
      for (integer i = 0; i < 5; i = i + 1) if (codes[i] != settled[i]) moved_entries = moved_entries + 1;
      check(moved_entries == 0, $sformatf("codes %s after a drift of %.1f ps, settled at %s", codes_text(5),
                                          drift, settled_text));
      zone_moved = integer'(dut.zone_trim) - zone_before;
      check(zone_moved != 0 && (drift > 0.0) == (zone_moved < 0),
            $sformatf("zone trim moved by %0d after a drift of %.1f ps", zone_moved, drift));
      figure($sformatf("drift_%0d_ps=%.1f drift_%0d_zone=%0d", step, drift, step, zone_moved));
    end
    loop.clear_record();
    run_cycles(TABLE_HOLD);
    check(loop.error_max - loop.error_min <= table_residue + 0.05,
          $sformatf("residue %.2f ps after the drifts, %.2f ps before", loop.error_max - loop.error_min,
                    table_residue));
    figure($sformatf("drift_residue_ps=%.2f", loop.error_max - loop.error_min));
    check_table_gain();
    check_odd_events();
    end_case();
  endtask

  // a delay line whose step at each coarse segment boundary is off by a draw from -0.5 to 1.5 units,
  // longer on average as in lz_dtc, with a weight error for each fine bit of up to
  // 0.05 * sqrt(weight) DTC steps, all scaled to the given INL over the codes up to the limit, so the
  // INL sits at the segment boundaries; the draws come from a fixed seed
  integer pattern_state;

  function automatic real pattern_draw;
    pattern_state = (pattern_state * 1103515245 + 12345) & 32'h7fffffff;
    return (pattern_state % 20001) / 10000.0 - 1.0;
  endfunction

  task automatic segment_pattern(input integer seed, input real inl, input integer limit);
    real scale;
    pattern_state = seed;
    loop.inl_bow = 0.0;
    loop.inl_segment = 0.0;
    loop.segment_offset[0] = 0.0;
    for (integer i = 1; i < 8; i = i + 1) loop.segment_offset[i] = loop.segment_offset[i - 1] + 0.5 + pattern_draw();
    for (integer i = 0; i < 6; i = i + 1) loop.bit_error[i] = 0.0;
    scale = inl / loop.nonlinearity(limit);
    for (integer i = 0; i < 8; i = i + 1) loop.segment_offset[i] = scale * loop.segment_offset[i];
    for (integer i = 0; i < 6; i = i + 1)
      loop.bit_error[i] = 0.05 * $sqrt(real'(1 << i)) * loop.dtc_step * pattern_draw();
    scale = inl / loop.nonlinearity(limit);
    for (integer i = 0; i < 8; i = i + 1) loop.segment_offset[i] = scale * loop.segment_offset[i];
    for (integer i = 0; i < 6; i = i + 1) loop.bit_error[i] = scale * loop.bit_error[i];
  endtask

  task automatic pattern_case(input integer index, input integer seed, input real inl, input integer n,
                              input integer k, input real start, input string suffix);
    real bound;
    begin_case($sformatf("pattern_%s_%0d_%s", corner_name[index], channel_mhz(n, k, 5), suffix));
    prepare(index);
    code_limit_now = corner_code_limit[index];
    segment_pattern(seed, inl, code_limit_now);
    figure($sformatf("seed=%0d inl_ps=%.2f", seed, loop.nonlinearity(code_limit_now)));
    check(loop.smallest_step(code_limit_now) > 0.0,
          $sformatf("pattern not monotonic, smallest step %.2f ps", loop.smallest_step(code_limit_now)));
    table_start_acquire(n, k, 5, $rtoi(start * fit_gain(n, k, 5) + 0.5));
    table_convergence(locked_cycle, ZONE_LIMIT * loop.trim_step, PATTERN_WINDOWS);
    bound = zone_bound();
    check(table_residue <= bound, $sformatf("residue %.2f ps over the zone of %.2f ps", table_residue, bound));
    figure($sformatf("pattern_cycles=%0d pattern_residue_ps=%.2f bound_ps=%.2f", table_converged,
                     table_residue, bound));
    check_table_gain();
    check_odd_events();
    end_case();
  endtask

  task automatic table_cases;
    integer expected;
    integer p_old;
    integer p_new;
    integer clamped;
    integer off_line;
    integer held;
    integer worst_code;
    logic [15:0] gain_word;

    table_step_case(0, 2, 0.95, "");

    // the anchor's code stayed at the table's lift on every one of its cycles, and its entry never
    // moved otherwise; with no code in use inside the gap the table is never lifted
    begin_case("table_anchor");
    check(anchor_cycles > 1000 && anchor_violations == 0,
          $sformatf("%0d of %0d anchor cycles with a code other than the lift", anchor_violations,
                    anchor_cycles));
    check(codes[4] == 0 && dut.lift_count == 0, $sformatf("anchor code %0d, %0d lifts", codes[4],
                                                          dut.lift_count));
    check(table_cycles > 1000, $sformatf("table ran %0d cycles", table_cycles));
    figure($sformatf("anchor_cycles=%0d", anchor_cycles));
    end_case();

    // a channel change empties the table, so the codes follow the rescaled G
    begin_case("table_reseed_5100_to_5700");
    read_register(ADDR_GAIN, gain_before);
    p_old = channel_n * channel_m + channel_k;
    p_new = 11 * 5 + 2;
    mark();
    odd_before = loop.double_edges + loop.late_samples;
    start_cycle = cycle + 1;
    channel_n = 11;
    channel_k = 2;
    nint_now = 11;
    anchor_acc_now = -1;
    write_register(ADDR_DIVIDE, divide_word(11, 2, 5));
    run_cycles(RESCALE_CYCLES);
    read_register(ADDR_GAIN, gain_word);
    expected = (gain_before * p_old + p_new / 2) / p_new;
    check(gain_word >= expected - 1 && gain_word <= expected + 1,
          $sformatf("gain %0d after the change, expected %0d", gain_word, expected));
    read_codes(5);
    check(codes[0] == -1 && codes[1] == -1 && codes[2] == -1 && codes[3] == -1 && codes[4] == -1,
          $sformatf("codes %s after the change", codes_text(5)));
    figure($sformatf("codes_after_change=%s", codes_text(5)));
    off_line = 0;
    repeat (40) begin
      @(posedge clk);
      expected = (gain_word * (4 - dut.entry_acc) + 128) / 256;
      if (expected > code_limit_now) expected = code_limit_now;
      if (state_now == BAND && dtc !== 9'(expected)) off_line = off_line + 1;
    end
    check(off_line == 0, $sformatf("%0d codes off the rescaled G line in band", off_line));
    anchor_acc_now = 4;
    run_until(states(LOCKED, HOLD), START_LIMIT);
    check(trace_text() == HOP_SEQUENCE, $sformatf("states %s, expected %s", trace_text(), HOP_SEQUENCE));
    locked_cycle = entry_of(LOCKED) < 0 ? cycle : trace_cycle[entry_of(LOCKED)];
    figure($sformatf("relock_us=%.2f", (locked_cycle - start_cycle) * REF_PERIOD * 1.0e-6));
    table_convergence(locked_cycle, RESIDUE_BUDGET, TABLE_WINDOWS);
    figure($sformatf("table_cycles=%0d residue_pp_ps=%.2f", table_converged, table_residue));
    check_table_gain();
    check_odd_events();
    end_case();

    // the code limit set below the largest code while the table runs: no code above it, and the
    // clamped entry does not wind up, so it recovers once the limit is raised again
    begin_case("table_code_limit");
    worst_code = 0;
    repeat (5 * 4) begin
      @(posedge clk);
      if (dtc > worst_code) worst_code = dtc;
    end
    clamped = worst_code - 12;
    read_code(0, held);
    mark();
    odd_before = loop.double_edges + loop.late_samples;
    write_register(ADDR_CODE_LIMIT, 16'(clamped));
    @(negedge clk);
    code_limit_now = clamped;
    limit_violations = 0;
    run_cycles(4096);
    read_codes(5);
    check(codes[0] == held, $sformatf("clamped entry moved from %0d to %0d", held, codes[0]));
    check(limit_violations == 0 && trace_length == 0,
          $sformatf("%0d codes above the limit %0d, states %s", limit_violations, clamped, trace_text()));
    figure($sformatf("limit=%0d largest=%0d residue_clamped_ps=%.2f", clamped, worst_code,
                     loop.error_max - loop.error_min));
    write_register(ADDR_CODE_LIMIT, 16'd511);
    code_limit_now = 511;
    table_convergence(cycle, RESIDUE_BUDGET, TABLE_WINDOWS);
    figure($sformatf("table_cycles=%0d residue_pp_ps=%.2f", table_converged, table_residue));
    check_table_gain();
    check_odd_events();
    end_case();
    anchor_acc_now = -1;
  endtask

  // with the code table off, the sign-sign LMS on early moves G in calibrate; it must reach the
  // ideal from either side, which only a correctly paired regressor does
  task automatic pairing_case(input integer k, input real start_factor);
    prepare(0);
    write_register(ADDR_TABLE, 16'h0080);
    cold_start($sformatf("lms_pairing_%0d_%s", channel_mhz(10, k, 5),
                         start_factor < 1.0 ? "below" : "above"),
               10, k, 5, $rtoi(start_factor * bench_gain(10, k, 5) + 0.5));
  endtask

  // drift tracking: once locked at 5.0 GHz the ring drifts down by more than it can tune from its
  // lock point to the supply (about 12 % on the tt table), and the slow second input, which
  // integrates while track is high, must hold the lock and bring vtune back to vmid; with track
  // forced low the same drift must lose lock, which is printed and not checked
  localparam real    RING_DRIFT = -0.16;
  localparam real    DRIFT_TIME = 25.0e6;
  localparam real    TRACK_TAU = 5.0e6;
  localparam integer DRIFT_CHUNK = 250;
  localparam integer RECENTRE_CYCLES = 5000;
  localparam real    VTUNE_WINDOW = 0.15;
  localparam real    VTUNE_RETURN = 0.015;

  real drift_peak;

  // runs count cycles in chunks and keeps the largest distance of vtune from vmid
  task automatic drift_cycles(input integer count, input bit stop_on_loss);
    for (integer i = 0; i < count; i = i + DRIFT_CHUNK) begin
      run_cycles(DRIFT_CHUNK);
      if (magnitude(loop.v3 - loop.vmid) > drift_peak) drift_peak = magnitude(loop.v3 - loop.vmid);
      if (stop_on_loss && state_now != LOCKED) return;
    end
  endtask

  // a start into acquire on the nearer band of an integer channel reaches locked through one trim
  task automatic drift_start;
    integer b;
    real    target;
    prepare(0);
    loop.slow_tau = TRACK_TAU;
    channel_n = 10;
    channel_k = 0;
    channel_m = 5;
    target = target_ghz(10, 0, 5);
    b = bracket(target);
    if (loop.band_frequency(b) - target > target - loop.band_frequency(b + 1)) b = b + 1;
    write_register(ADDR_DIVIDE, divide_word(10, 0, 5));
    write_register(ADDR_BAND, 16'(b));
    write_register(ADDR_START_GAIN, 16'(tt_start_gain(10, 0, 5)));
    mark();
    odd_before = loop.double_edges + loop.late_samples;
    write_register(ADDR_CONTROL, 16'h0017);
    run_until(states(LOCKED, HOLD), START_LIMIT);
    check(trace_text() == "3,6,5", $sformatf("states %s before the drift, expected 3,6,5", trace_text()));
    mark();
    drift_peak = magnitude(loop.v3 - loop.vmid);
    figure($sformatf("vtune_lock_mv=%.1f", (loop.v3 - loop.vmid) * 1.0e3));
    loop.drift_rate = magnitude(RING_DRIFT) / DRIFT_TIME;
    loop.drift_goal = RING_DRIFT;
  endtask

  task automatic track_drift_case;
    begin_case("drift_tracked_5000");
    drift_start();
    drift_cycles($rtoi(DRIFT_TIME / REF_PERIOD), 1'b0);
    check(magnitude(loop.drift - RING_DRIFT) < 1.0e-9, $sformatf("drift %.3f at the end", loop.drift));
    read_register(ADDR_STATUS, status);
    check(trace_length == 0 && status[10:8] === LOCKED && status[STATUS_LOSS] === 1'b0
          && status[STATUS_TRACK] === 1'b1,
          $sformatf("states %s, status %h over the drift", trace_text(), status));
    check(drift_peak <= VTUNE_WINDOW,
          $sformatf("vtune %.1f mV from vmid during the drift, the window allows %.1f mV", drift_peak * 1.0e3,
                    VTUNE_WINDOW * 1.0e3));
    figure($sformatf("drift_pct=%.1f vtune_peak_mv=%.1f", RING_DRIFT * 100.0, drift_peak * 1.0e3));
    drift_cycles(RECENTRE_CYCLES, 1'b0);
    read_register(ADDR_STATUS, status);
    check(trace_length == 0 && status[STATUS_LOCKED] === 1'b1 && status[STATUS_LOSS] === 1'b0,
          $sformatf("states %s, status %h after the drift", trace_text(), status));
    check(magnitude(loop.v3 - loop.vmid) <= VTUNE_RETURN,
          $sformatf("vtune %.1f mV from vmid %0d cycles after the drift, limit %.1f mV",
                    (loop.v3 - loop.vmid) * 1.0e3, RECENTRE_CYCLES, VTUNE_RETURN * 1.0e3));
    read_register(ADDR_COUNT, value);
    check(value === 16'd256, $sformatf("count %0d after the drift", value));
    figure($sformatf("vtune_end_mv=%.1f slow_shift_pct=%.2f", (loop.v3 - loop.vmid) * 1.0e3,
                     loop.slow_shift * 100.0));
    check_odd_events();
    end_case();
  endtask

  task automatic untracked_drift_case;
    integer drift_begin;
    begin_case("drift_untracked_5000");
    drift_start();
    drift_begin = cycle;
    track_forced = 1'b1;
    force track = 1'b0;
    drift_cycles($rtoi(DRIFT_TIME / REF_PERIOD), 1'b1);
    if (state_now != LOCKED)
      figure($sformatf("lost_after_us=%.1f lost_at_drift_pct=%.1f vtune_peak_mv=%.1f",
                       (cycle - drift_begin) * REF_PERIOD * 1.0e-6, loop.drift * 100.0, drift_peak * 1.0e3));
    else
      figure($sformatf("lost_after_us=none vtune_peak_mv=%.1f", drift_peak * 1.0e3));
    release track;
    track_forced = 1'b0;
    run_cycles(2);
    track_violations = 0;
    loop.drift_goal = 0.0;
    loop.drift = 0.0;
    end_case();
  endtask

  // survey run by hand (+survey=CORNER, optionally +survey_seed=S +survey_inl=PS): every fractional
  // channel of the raster at one corner on the bench's nominal delay line, or on the segmented
  // pattern of that seed and INL, each started into acquire on the nearer band with G 10 % below or
  // above the fitted gain; one line per run, no case lines
  localparam integer SURVEY_WINDOWS = 8;

  task automatic survey_run(input integer index, input integer n, input integer k, input integer seed,
                            input real inl, input real start);
    string line;
    prepare(index);
    code_limit_now = corner_code_limit[index];
    if (seed > 0) segment_pattern(seed, inl, code_limit_now);
    table_start_acquire(n, k, 5, $rtoi(start * fit_gain(n, k, 5) + 0.5));
    loop.clear_record();
    run_cycles(SURVEY_WINDOWS * TABLE_WINDOW);
    loop.clear_record();
    run_cycles(TABLE_HOLD);
    table_residue = loop.error_max - loop.error_min;
    read_codes(5);
    read_register(ADDR_GAIN, value);
    read_register(ADDR_STATUS, status);
    line = "";
    for (integer i = 0; i < 5; i = i + 1)
      line = {line, $sformatf("%0d", (value * (4 - i) + 128) / 256), i < 4 ? "," : ""};
    $display("survey %s %0d MHz seed %0d inl_ps %.2f start %.2f states %s status %h gain_error_pct %.2f residue_pp_ps %.2f zone_ps %.2f odd %0d codes %s line %s",
             corner_name[index], channel_mhz(n, k, 5), seed, loop.nonlinearity(code_limit_now), start,
             trace_text(), status, (value - fit_gain(n, k, 5)) / fit_gain(n, k, 5) * 100.0, table_residue,
             zone_bound(), loop.double_edges + loop.late_samples - odd_before, codes_text(5), line);
  endtask

  task automatic survey(input string corner);
    integer index;
    integer seed;
    real    size;
    index = -1;
    for (integer i = 0; i < 3; i = i + 1) if (corner_name[i] == corner) index = i;
    if (index < 0) $fatal(1, "no corner %s", corner);
    if (!$value$plusargs("survey_seed=%d", seed)) seed = 0;
    if (!$value$plusargs("survey_inl=%f", size)) size = 0.0;
    for (integer n = 8; n <= 12; n = n + 1)
      for (integer k = 1; k < 5; k = k + 1)
        survey_run(index, n, k, seed, size, (n + k) % 2 == 0 ? 0.9 : 1.1);
  endtask

  initial begin
    string survey_corner;
    $timeformat(-12, 1, " ps", 12);
    read_plusargs();
    select_corner(0);

    if ($value$plusargs("survey=%s", survey_corner)) begin
      survey(survey_corner);
      $finish;
    end

    registers_case();
    start_field_case();
    channels_case();
    corners_case();
    shifted_band_case("band_target_0p1", 0.1);
    shifted_band_case("band_target_0p5", 0.5);
    shifted_band_case("band_target_0p9", 0.9);
    cal_fail_case();
    sense_stuck_case();
    no_band_case();
    neighbour_case();
    integer_case();
    channel_change_case();
    loss_case();
    reset_case();
    pairing_case(2, 0.9);
    pairing_case(2, 1.1);
    pairing_case(3, 0.9);
    pairing_case(3, 1.1);
    table_cases();
    table_step_case(1, 1, 0.95, "");
    table_step_case(0, 2, 0.9, "_low");
    table_step_case(0, 2, 1.1, "_high");
    table_step_case(1, 1, 0.9, "_low");
    table_step_case(1, 1, 1.1, "_high");
    table_gap_case(0, 1, 8.0, 2, 0.95, "");
    table_gap_case(0, 1, 8.0, 2, 1.1, "_high");
    table_gap_case(0, 2, 16.0, 4, 0.95, "_wide");
    pattern_case(0, 3, 9.0, 12, 3, 0.9, "low");
    pattern_case(1, 3, 15.0, 12, 3, 1.1, "high");
    pattern_case(2, 3, 4.5, 8, 1, 0.9, "low");
    table_drift_case(1, 12, 3);
    table_drift_case(0, 10, 1);
    track_drift_case();
    untracked_drift_case();

    $display("misses = %0d", misses);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
