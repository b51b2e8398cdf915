module lz_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        write,
  output logic [15:0] rdata,
  input  logic        early,
  input  logic        div,
  output logic        enable,
  output logic        preset,
  output logic [5:0]  band,
  output logic [2:0]  modsel,
  output logic [8:0]  dtc,
  output logic [1:0]  icp,
  output logic [4:0]  trim,
  output logic        track
);

  typedef enum logic [2:0] {
    STATE_RESET     = 3'd0,
    STATE_BIAS      = 3'd1,
    STATE_BAND      = 3'd2,
    STATE_ACQUIRE   = 3'd3,
    STATE_CALIBRATE = 3'd4,
    STATE_LOCKED    = 3'd5,
    STATE_TRIM      = 3'd6,
    STATE_HOLD      = 3'd7
  } state_t;

  localparam logic [3:0] ADDR_CONTROL    = 4'd0;
  localparam logic [3:0] ADDR_DIVIDE     = 4'd1;
  localparam logic [3:0] ADDR_BAND       = 4'd2;
  localparam logic [3:0] ADDR_PUMP       = 4'd3;
  localparam logic [3:0] ADDR_LMS        = 4'd4;
  localparam logic [3:0] ADDR_STATUS     = 4'd5;
  localparam logic [3:0] ADDR_GAIN       = 4'd6;
  localparam logic [3:0] ADDR_COUNT      = 4'd7;
  localparam logic [3:0] ADDR_START_GAIN = 4'd8;
  localparam logic [3:0] ADDR_CODE_LIMIT = 4'd9;
  localparam logic [3:0] ADDR_START_ACC  = 4'd10;
  localparam logic [3:0] ADDR_TRIM       = 4'd11;
  localparam logic [3:0] ADDR_TABLE      = 4'd12;
  localparam logic [3:0] ADDR_ENTRY      = 4'd13;

  // sequencer timing in reference cycles
  localparam logic [11:0] BIAS_CYCLES     = 12'd512;
  localparam logic [11:0] SETTLE_CYCLES   = 12'd64;
  localparam logic [11:0] SEARCH_WINDOW   = 12'd128;
  localparam logic [11:0] FINE_WINDOW     = 12'd512;
  localparam logic [11:0] LOCK_WINDOW     = 12'd256;
  localparam logic [11:0] TRIM_WINDOW     = 12'd256;
  localparam logic [11:0] CAL_WINDOW      = 12'd2048;
  localparam logic [11:0] ACQUIRE_TIMEOUT = 12'd4000;
  localparam logic [8:0]  TRIM_HALF       = 9'd128;

  // a hop keeps the present band when its count of FINE_WINDOW is within HOP_KEEP, that is
  // within 0.78 % of the band's frequency at vmid, under 0.61 of the smallest band spacing
  localparam logic [11:0] HOP_KEEP        = 12'd3;

  // code table, each count one less than the readings it stands for
  localparam logic [1:0] ENTRY_READINGS  = 2'd3;
  localparam logic [2:0] ANCHOR_READINGS = 3'd7;
  localparam logic [2:0] WIDEN_REVERSALS = 3'd7;
  localparam logic [2:0] ZONE_WIDTH_MAX  = 3'd7;

  // an entry that still reverses once its zone has widened by LIFT_WIDENS has its ideal delay in a
  // gap of the delay line, so every code, the anchor's too, is raised by LIFT_CODES, which moves
  // every ideal delay off the gap by that many DTC steps; at most LIFT_MAX times
  localparam logic [2:0] LIFT_WIDENS = 3'd1;
  localparam logic [8:0] LIFT_CODES  = 9'd8;
  localparam logic [2:0] LIFT_MAX    = 3'd7;

  // calibrate steps an entry for a net four readings one way and the decision point for every
  // reading, so the decision point follows the anchor at least as fast as the entries move
  localparam logic signed [3:0] ENTRY_NET = 4'sd3;

  // register fields
  logic        control_enable;
  logic [1:0]  start_state;
  logic        lms_enable;
  logic        band_manual;
  logic [3:0]  nint;
  logic [3:0]  frac;
  logic [4:0]  modulus;
  logic [5:0]  band_register;
  logic [1:0]  pump_current;
  logic [2:0]  mu;
  logic [15:0] start_gain;
  logic [8:0]  code_limit;
  logic [3:0]  start_acc;
  logic [4:0]  trim_register;
  logic        table_enable;
  logic [3:0]  trim_step;
  logic [3:0]  entry_select;
  logic        refused;

  state_t      state;
  logic [5:0]  band_selected;
  logic [4:0]  trim_selected;
  logic [15:0] gain;
  logic        load;
  logic [3:0]  acc;

  // start field decode
  logic [1:0] written_state;
  assign written_state = wdata[3:2];

  logic start_direct;
  state_t start_target;

  assign start_direct = write && addr == ADDR_CONTROL && wdata[0] && wdata[1]
                        && (written_state == 2'd1 || written_state == 2'd2);

  always_comb begin
    if (written_state == 2'd2) start_target = STATE_LOCKED;
    else start_target = STATE_ACQUIRE;
  end

  // divide write check
  logic [3:0] written_nint;
  logic [3:0] written_frac;
  logic [4:0] written_modulus;
  logic       divide_write;
  logic       divide_valid;
  logic       divide_accepted;

  assign written_nint    = wdata[3:0];
  assign written_frac    = wdata[7:4];
  assign written_modulus = wdata[12:8];
  assign divide_write    = write && addr == ADDR_DIVIDE;
  assign divide_valid    = written_nint >= 4'd8 && written_nint <= 4'd12
                           && written_modulus >= 5'd2 && written_modulus <= 5'd16
                           && {1'b0, written_frac} < written_modulus;
  assign divide_accepted = divide_write && divide_valid;

  // register port
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      control_enable <= 1'b0;
      start_state    <= 2'd0;
      lms_enable     <= 1'b0;
      band_manual    <= 1'b0;
      nint           <= 4'd10;
      frac           <= 4'd1;
      modulus        <= 5'd5;
      band_register  <= 6'd32;
      pump_current   <= 2'd0;
      mu             <= 3'd2;
      start_gain     <= 16'd0;
      code_limit     <= 9'd511;
      start_acc      <= 4'd0;
      trim_register  <= 5'd16;
      table_enable   <= 1'b1;
      trim_step      <= 4'd8;
      entry_select   <= 4'd0;
      refused        <= 1'b0;
    end else if (write) begin
      case (addr)
        ADDR_CONTROL: begin
          control_enable <= wdata[0];
          start_state    <= wdata[3:2];
          lms_enable     <= wdata[4];
          band_manual    <= wdata[5];
        end
        ADDR_DIVIDE: begin
          refused <= !divide_valid;
          if (divide_valid) begin
            nint    <= written_nint;
            frac    <= written_frac;
            modulus <= written_modulus;
          end
        end
        ADDR_BAND:       band_register <= wdata[5:0];
        ADDR_PUMP:       pump_current  <= wdata[1:0];
        ADDR_LMS:        mu            <= wdata[2:0];
        ADDR_START_GAIN: start_gain    <= wdata;
        ADDR_CODE_LIMIT: code_limit    <= wdata[8:0];
        ADDR_START_ACC:  start_acc     <= wdata[3:0];
        ADDR_TRIM:       trim_register <= wdata[4:0];
        ADDR_TABLE: begin
          table_enable <= wdata[0];
          trim_step    <= wdata[7:4];
        end
        ADDR_ENTRY:      entry_select  <= wdata[3:0];
        default: ;
      endcase
    end
  end

  // frequency count
  // the counter holds gray code in its own flops, so the ref domain never samples more than
  // one changing bit
  logic [11:0] div_binary;
  logic [11:0] div_binary_next;
  logic [11:0] div_gray;

  assign div_binary_next = div_binary + 12'd1;

  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      div_binary <= 12'd0;
      div_gray   <= 12'd0;
    end else begin
      div_binary <= div_binary_next;
      div_gray   <= div_binary_next ^ (div_binary_next >> 1);
    end
  end

  logic [11:0] gray_meta;
  logic [11:0] gray_sync;
  logic [11:0] count_now;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= 12'd0;
      gray_sync <= 12'd0;
    end else begin
      gray_meta <= div_gray;
      gray_sync <= gray_meta;
    end
  end

  always_comb begin
    for (int i = 0; i < 12; i++) count_now[i] = ^(gray_sync >> i);
  end

  // sequencer registers
  logic [11:0] timer;
  logic        counting;
  logic [2:0]  bit_index;
  logic        extra;
  logic [11:0] window_start;
  logic [11:0] last_count;
  logic [5:0]  first_band;
  logic [11:0] first_count;
  logic [11:0] acquire_timer;
  logic [2:0]  exact_windows;
  logic        neighbour_tried;
  logic        last_low;
  logic [8:0]  early_count;
  logic [1:0]  cal_windows;
  logic [15:0] gain_window_start;
  logic        loss_of_lock;
  logic        cal_done;
  logic        cal_fail;
  logic        lock_fail;
  logic        trim_done;
  logic        retrim;
  logic        hop_ready;
  logic        hop;
  logic        hop_band;
  logic [1:0]  hop_steps;
  logic        trim_narrow;
  logic [4:0]  trim_base;
  logic [4:0]  zone_trim;

  // window timing
  logic [11:0] band_window;
  logic [11:0] window_length;
  logic        window_end;
  logic [11:0] window_count;
  logic        count_exact;

  always_comb begin
    case (state)
      STATE_BIAS:      window_length = BIAS_CYCLES;
      STATE_BAND:      window_length = !counting ? SETTLE_CYCLES : band_window;
      STATE_ACQUIRE:   window_length = LOCK_WINDOW;
      STATE_TRIM:      window_length = counting ? TRIM_WINDOW : SETTLE_CYCLES;
      STATE_CALIBRATE: window_length = CAL_WINDOW;
      STATE_LOCKED:    window_length = LOCK_WINDOW;
      default:         window_length = 12'd0;
    endcase
  end

  assign band_window  = hop_band || bit_index == 3'd0 ? FINE_WINDOW : SEARCH_WINDOW;
  assign window_end   = window_length != 12'd0 && timer == window_length - 12'd1;
  assign window_count = count_now - window_start;
  assign count_exact  = window_count == LOCK_WINDOW;

  // band search
  logic [5:0]  band_bit;
  logic        count_high;
  logic [5:0]  band_kept;
  logic        band_step_end;
  logic        search_done;
  logic [11:0] first_distance;
  logic [11:0] last_distance;
  logic [5:0]  band_nearer;

  assign band_bit      = 6'd1 << bit_index;
  assign count_high    = window_count > band_window;
  assign band_kept     = count_high ? band_selected : band_selected & ~band_bit;
  assign band_step_end = state == STATE_BAND && !band_manual && counting && window_end;

  // hop counts
  // each count of a hop is made at vmid on one band, and its error against FINE_WINDOW says how far
  // the target lies from that band's centre; the difference of two counts is the band spacing the
  // count sees there, so a band is kept where the target lies within half of it, and a target whose
  // nearest band is more than two codes away runs the whole search
  logic signed [12:0] hop_error;
  logic signed [12:0] hop_error_last;
  logic [11:0] hop_distance;
  logic [11:0] hop_distance_last;
  logic        hop_same_side;
  logic [11:0] hop_spacing;
  logic        hop_room;
  logic        hop_keep;
  logic        hop_nearer;
  logic        hop_step;
  logic        hop_done;
  logic        hop_search;
  logic [5:0]  hop_band_next;

  assign hop_error         = signed'({1'b0, window_count}) - signed'({1'b0, FINE_WINDOW});
  assign hop_error_last    = signed'({1'b0, first_count}) - signed'({1'b0, FINE_WINDOW});
  assign hop_distance      = hop_error < 0 ? 12'(-hop_error) : 12'(hop_error);
  assign hop_distance_last = hop_error_last < 0 ? 12'(-hop_error_last) : 12'(hop_error_last);
  assign hop_same_side     = hop_error != 0 && (hop_error > 0) == (hop_error_last > 0);
  assign hop_spacing       = hop_same_side ? hop_distance_last - hop_distance : hop_distance_last + hop_distance;
  assign hop_room          = hop_error > 0 ? band_selected != 6'd63 : band_selected != 6'd0;

  always_comb begin
    hop_keep   = 1'b0;
    hop_nearer = 1'b0;
    hop_step   = 1'b0;
    if (hop_steps == 2'd0) begin
      hop_keep = hop_distance <= HOP_KEEP;
      hop_step = !hop_keep && hop_room;
    end else if (!hop_same_side) begin
      hop_nearer = 1'b1;
    end else if (hop_distance < hop_distance_last) begin
      hop_keep = {hop_distance, 1'b0} <= {1'b0, hop_spacing};
      hop_step = !hop_keep && hop_steps == 2'd1 && hop_room
                 && 14'({hop_distance, 1'b0}) <= 14'(hop_spacing) * 14'd3;
    end
  end

  assign hop_done   = hop_keep || hop_nearer;
  assign hop_search = !hop_done && !hop_step;

  // the nearer of the last two bands, the lower code on a tie as in the search
  always_comb begin
    if (hop_distance < hop_distance_last) hop_band_next = band_selected;
    else if (hop_distance_last < hop_distance) hop_band_next = first_band;
    else hop_band_next = band_selected < first_band ? band_selected : first_band;
  end

  // with a manual band the search is skipped and band only settles before acquire
  assign search_done = state == STATE_BAND && window_end
                       && (band_manual || (counting && (hop_band ? hop_done
                           : extra || (bit_index == 3'd0 && band_kept == 6'd63))));

  assign first_distance = first_count > FINE_WINDOW ? first_count - FINE_WINDOW : FINE_WINDOW - first_count;
  assign last_distance  = window_count > FINE_WINDOW ? window_count - FINE_WINDOW : FINE_WINDOW - window_count;

  always_comb begin
    if (last_distance < first_distance) band_nearer = band_selected;
    else if (first_distance < last_distance) band_nearer = first_band;
    else band_nearer = band_selected < first_band ? band_selected : first_band;
  end

  // acquire
  logic acquire_done;
  logic acquire_timeout;
  logic retry_possible;

  assign acquire_done    = state == STATE_ACQUIRE && window_end && count_exact && exact_windows == 3'd3;
  assign acquire_timeout = state == STATE_ACQUIRE && acquire_timer == ACQUIRE_TIMEOUT - 12'd1;
  assign retry_possible  = !neighbour_tried && !band_manual
                           && (last_low ? band_selected != 6'd0 : band_selected != 6'd63);

  // trim search
  logic [4:0] trim_bit;
  logic [8:0] early_total;
  logic [4:0] trim_kept;
  logic       trim_step_end;
  logic       trim_end;
  logic       trim_railed;

  // a hop searches the three low bits of an offset from trim_base, centred on the decision point
  // that calibrate left; an end offset of 0 or 7 may lie outside, so the whole search follows
  logic [4:0] narrow_centre;
  logic [4:0] narrow_base;
  logic [2:0] narrow_offset;
  logic [2:0] narrow_kept;
  logic       narrow_railed;

  assign narrow_centre = table_enable ? zone_trim : trim_selected;
  assign narrow_base   = narrow_centre < 5'd4 ? 5'd0 : (narrow_centre > 5'd28 ? 5'd24 : narrow_centre - 5'd4);

  assign trim_bit      = 5'd1 << bit_index;
  assign early_total   = early_count + {8'd0, early};
  assign trim_kept     = early_total <= TRIM_HALF ? trim_selected : trim_selected & ~trim_bit;
  assign narrow_offset = 3'(trim_selected - trim_base);
  assign narrow_kept   = early_total <= TRIM_HALF ? narrow_offset : narrow_offset & ~3'(trim_bit);
  assign narrow_railed = trim_narrow && bit_index == 3'd0 && (narrow_kept == 3'd0 || narrow_kept == 3'd7);
  assign trim_step_end = state == STATE_TRIM && counting && window_end;
  assign trim_end      = trim_step_end && bit_index == 3'd0 && !narrow_railed;

  // a search that ends at either end of the trim found no decision point in range, which is
  // also what a sense flop stuck at one level gives; ahead of a calibration with the code table
  // that is no failure yet, because the uncancelled residue can put its median outside the range,
  // and the search after calibration decides
  logic trim_to_table;
  logic trim_failed;

  assign trim_railed   = !trim_narrow && (trim_kept == 5'd0 || trim_kept == 5'd31);
  assign trim_to_table = !retrim && lms_enable && frac != 4'd0 && table_enable;
  assign trim_failed   = trim_railed && !trim_to_table;

  // lms
  logic        regressor_zero;
  logic        regressor_positive;
  logic        paired_zero;
  logic        paired_positive;
  logic        tracking;
  logic        table_running;
  logic        lms_running;
  logic        fit_running;
  logic        fit_raise;
  logic        fit_lower;
  logic        lms_step;
  logic        gain_increase;
  logic [16:0] gain_step;
  logic [16:0] gain_raised;
  logic [16:0] gain_lowered;
  logic [4:0]  modulus_less_one;
  logic        above_limit;
  logic        below_limit;
  logic        limit_hit;
  logic [15:0] gain_change;
  logic        gain_settled;
  logic        calibrate_end;

  // with the code table on, the table adapts in calibrate and locked, G follows the slope of
  // the table's codes in calibrate and keeps that value in locked; with the table off the
  // sign-sign LMS on early moves G in both states
  assign tracking      = lms_enable && frac != 4'd0 && state == STATE_LOCKED && cal_done && !cal_fail;
  assign table_running = lms_enable && frac != 4'd0 && table_enable
                         && (state == STATE_CALIBRATE || tracking);
  assign lms_running   = lms_enable && frac != 4'd0 && !table_enable
                         && (state == STATE_CALIBRATE || tracking);
  assign fit_running   = table_running && state == STATE_CALIBRATE;
  assign lms_step      = lms_running ? !paired_zero : fit_running && (fit_raise || fit_lower);

  // early of the last cycle against the regressor of the code that produced it
  assign gain_increase = lms_running ? early == paired_positive : fit_raise;

  assign gain_step        = 17'd1 << mu;
  assign gain_raised      = {1'b0, gain} + gain_step;
  assign gain_lowered     = {1'b0, gain} - gain_step;
  assign modulus_less_one = modulus - 5'd1;

  // G·(M − 1) against code_limit·256 stands in for a divide by M − 1
  assign above_limit = gain_raised[16] || 22'(gain_raised) * 22'(modulus_less_one) > {5'd0, code_limit, 8'd0};
  assign below_limit = gain_lowered[16] || gain_lowered < 17'd256;
  assign limit_hit   = lms_step && (gain_increase ? above_limit : below_limit);

  assign gain_change   = gain >= gain_window_start ? gain - gain_window_start : gain_window_start - gain;
  assign gain_settled  = 22'(gain_change) * 22'd50 < 22'(gain_window_start);
  assign calibrate_end = state == STATE_CALIBRATE && window_end && (gain_settled || cal_windows == 2'd3);

  // next state
  logic   enable_next;
  logic   channel_change;
  logic   interrupt;
  logic   lock_lost;
  state_t state_next;
  logic   entering;
  logic   acquire_retry;
  logic   hop_start;

  assign enable_next    = write && addr == ADDR_CONTROL ? wdata[0] : control_enable;
  assign channel_change = divide_accepted && state != STATE_RESET && state != STATE_BIAS;
  assign interrupt      = start_direct || !enable_next || channel_change;
  assign lock_lost      = state == STATE_LOCKED && window_end && !count_exact;
  assign hop_start      = channel_change && hop_ready;

  always_comb begin
    state_next = state;
    if (start_direct) state_next = start_target;
    else if (!enable_next) state_next = STATE_RESET;
    else if (channel_change) state_next = STATE_BAND;
    else begin
      case (state)
        STATE_RESET:     state_next = STATE_BIAS;
        STATE_BIAS:      if (window_end) state_next = STATE_BAND;
        STATE_BAND:      if (search_done) state_next = STATE_ACQUIRE;
        STATE_ACQUIRE:   if (acquire_done && !hop) state_next = STATE_TRIM;
                         else if (acquire_done && lms_enable && frac != 4'd0) state_next = STATE_CALIBRATE;
                         else if (acquire_done) state_next = STATE_LOCKED;
                         else if (acquire_timeout && !retry_possible) state_next = STATE_HOLD;
        STATE_TRIM:      if (trim_end && !trim_failed && !retrim && lms_enable && frac != 4'd0)
                           state_next = STATE_CALIBRATE;
                         else if (trim_end) state_next = STATE_LOCKED;
        STATE_CALIBRATE: if (calibrate_end && gain_settled && !limit_hit) state_next = STATE_TRIM;
                         else if (calibrate_end || limit_hit) state_next = STATE_LOCKED;
        STATE_LOCKED:    if (lock_lost) state_next = STATE_BAND;
        default: ;
      endcase
    end
  end

  assign entering      = state_next != state || start_direct || channel_change;
  assign acquire_retry = acquire_timeout && retry_possible && !entering;

  logic running_next;
  logic closed_next;
  logic cold_start;
  logic search_start;
  logic clear_flags;

  assign running_next = state_next == STATE_BAND || state_next == STATE_ACQUIRE || state_next == STATE_TRIM
                        || state_next == STATE_CALIBRATE || state_next == STATE_LOCKED;
  assign closed_next  = running_next && state_next != STATE_BAND;
  assign cold_start   = state == STATE_RESET && state_next == STATE_BIAS;
  assign search_start = state_next == STATE_BAND && entering;
  assign clear_flags  = state_next == STATE_RESET || start_direct || search_start;

  logic cal_fail_set;
  assign cal_fail_set = !clear_flags && !interrupt
                        && ((calibrate_end && !gain_settled) || limit_hit || (trim_end && trim_failed));

  // gain rescale on a channel change
  // a second change during the divide keeps the period that G still belongs to and takes the
  // newest divisor
  logic [7:0]  period_now;
  logic [7:0]  period_written;
  logic [7:0]  period_old;
  logic        rescale_busy;
  logic [4:0]  rescale_steps;
  logic [23:0] rescale_quotient;
  logic [7:0]  rescale_remainder;
  logic [7:0]  rescale_divisor;
  logic [7:0]  rescale_period;
  logic [8:0]  rescale_shifted;
  logic        rescale_fits;

  assign period_now      = {4'd0, nint} * {3'd0, modulus} + {4'd0, frac};
  assign period_written  = {4'd0, written_nint} * {3'd0, written_modulus} + {4'd0, written_frac};
  assign period_old      = rescale_busy ? rescale_period : period_now;
  assign rescale_shifted = {rescale_remainder, rescale_quotient[23]};
  assign rescale_fits    = rescale_shifted >= {1'b0, rescale_divisor};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rescale_busy      <= 1'b0;
      rescale_steps     <= 5'd0;
      rescale_quotient  <= 24'd0;
      rescale_remainder <= 8'd0;
      rescale_divisor   <= 8'd1;
      rescale_period    <= 8'd0;
    end else if (start_direct || state_next == STATE_RESET) begin
      rescale_busy <= 1'b0;
    end else if (channel_change) begin
      rescale_busy      <= 1'b1;
      rescale_steps     <= 5'd24;
      rescale_quotient  <= {8'd0, gain} * {16'd0, period_old} + {17'd0, period_written[7:1]};
      rescale_remainder <= 8'd0;
      rescale_divisor   <= period_written;
      rescale_period    <= period_old;
    end else if (rescale_busy) begin
      if (rescale_steps == 5'd0) begin
        rescale_busy <= 1'b0;
      end else begin
        rescale_steps     <= rescale_steps - 5'd1;
        rescale_quotient  <= {rescale_quotient[22:0], rescale_fits};
        rescale_remainder <= rescale_fits ? 8'(rescale_shifted - {1'b0, rescale_divisor})
                                          : rescale_shifted[7:0];
      end
    end
  end

  // sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state             <= STATE_RESET;
      load              <= 1'b0;
      enable            <= 1'b0;
      preset            <= 1'b1;
      band_selected     <= 6'd32;
      trim_selected     <= 5'd16;
      gain              <= 16'd0;
      timer             <= 12'd0;
      counting          <= 1'b0;
      bit_index         <= 3'd0;
      extra             <= 1'b0;
      window_start      <= 12'd0;
      last_count        <= 12'd0;
      first_band        <= 6'd0;
      first_count       <= 12'd0;
      acquire_timer     <= 12'd0;
      exact_windows     <= 3'd0;
      neighbour_tried   <= 1'b0;
      last_low          <= 1'b0;
      early_count       <= 9'd0;
      cal_windows       <= 2'd0;
      gain_window_start <= 16'd0;
      paired_zero       <= 1'b1;
      paired_positive   <= 1'b0;
      loss_of_lock      <= 1'b0;
      cal_done          <= 1'b0;
      cal_fail          <= 1'b0;
      lock_fail         <= 1'b0;
      trim_done         <= 1'b0;
      retrim            <= 1'b0;
      hop_ready         <= 1'b0;
      hop               <= 1'b0;
      hop_band          <= 1'b0;
      hop_steps         <= 2'd0;
      trim_narrow       <= 1'b0;
      trim_base         <= 5'd0;
      track             <= 1'b0;
    end else begin
      state  <= state_next;
      load   <= start_direct;
      enable <= state_next != STATE_RESET;
      preset <= !closed_next;
      track  <= state_next == STATE_LOCKED;

      // windows
      if (entering || acquire_retry || window_end || state == STATE_RESET || state == STATE_HOLD) begin
        timer        <= 12'd0;
        window_start <= count_now;
      end else begin
        timer <= timer + 12'd1;
      end

      // the first trim runs while the residue is still uncancelled, so it is repeated once G has
      // settled; the median of an uncancelled pattern sits up to 1.5 ps from the rest point
      if (state_next == STATE_TRIM && state == STATE_CALIBRATE && !interrupt) retrim <= 1'b1;
      else if (state_next != STATE_TRIM && state_next != STATE_CALIBRATE) retrim <= 1'b0;

      // a hop starts from a channel change once a sequence has reached locked through a trim search
      // without cal_fail, and its G, trim and band still belong to the last channel
      if (cold_start || start_direct || state_next == STATE_RESET || state_next == STATE_HOLD
          || lock_lost || cal_fail_set)
        hop_ready <= 1'b0;
      else if (state == STATE_TRIM && trim_end && !trim_failed && state_next == STATE_LOCKED)
        hop_ready <= 1'b1;

      if (channel_change) hop <= hop_ready;
      else if (!running_next || state_next == STATE_LOCKED || start_direct || lock_lost) hop <= 1'b0;

      if (entering) counting <= 1'b0;
      else if (window_end && (state == STATE_BAND || state == STATE_TRIM)) counting <= !counting;

      if (window_end && (band_step_end || state == STATE_ACQUIRE || state == STATE_LOCKED))
        last_count <= window_count;

      // band search
      if (start_direct) begin
        band_selected <= band_register;
      end else if (search_start) begin
        bit_index <= 3'd5;
        extra     <= 1'b0;
        hop_band  <= hop_start && !band_manual;
        hop_steps <= 2'd0;
        if (!band_manual && !hop_start) band_selected <= 6'b100000;
      end else if (band_step_end && hop_band && !interrupt) begin
        if (hop_nearer) begin
          band_selected <= hop_band_next;
        end else if (hop_step) begin
          first_band    <= band_selected;
          first_count   <= window_count;
          hop_steps     <= hop_steps + 2'd1;
          band_selected <= hop_error > 0 ? band_selected + 6'd1 : band_selected - 6'd1;
        end else if (hop_search) begin
          hop_band      <= 1'b0;
          band_selected <= 6'b100000;
        end
      end else if (band_step_end && !interrupt) begin
        if (extra) begin
          band_selected <= band_nearer;
        end else if (bit_index != 3'd0) begin
          band_selected <= band_kept | (band_bit >> 1);
          bit_index     <= bit_index - 3'd1;
        end else begin
          first_band  <= band_selected;
          first_count <= window_count;
          extra       <= 1'b1;
          if (band_kept != 6'd63) band_selected <= count_high ? band_selected + 6'd1 : band_selected - 6'd1;
        end
      end else if (acquire_retry) begin
        band_selected <= last_low ? band_selected - 6'd1 : band_selected + 6'd1;
      end

      // acquire
      if (entering || acquire_retry) begin
        acquire_timer <= 12'd0;
        exact_windows <= 3'd0;
      end else if (state == STATE_ACQUIRE) begin
        acquire_timer <= acquire_timer + 12'd1;
        if (window_end) exact_windows <= count_exact ? exact_windows + 3'd1 : 3'd0;
      end

      if (entering) neighbour_tried <= 1'b0;
      else if (acquire_retry) neighbour_tried <= 1'b1;

      if (state == STATE_ACQUIRE && window_end && !count_exact) last_low <= window_count < LOCK_WINDOW;

      // trim search
      if (start_direct || cold_start) begin
        trim_selected <= trim_register;
      end else if (state_next == STATE_TRIM && entering) begin
        trim_narrow <= hop;
        if (hop) begin
          trim_base     <= narrow_base;
          trim_selected <= narrow_base + 5'd4;
          bit_index     <= 3'd2;
        end else begin
          trim_selected <= 5'b10000;
          bit_index     <= 3'd4;
        end
      end else if (trim_step_end && trim_narrow && !interrupt) begin
        if (narrow_railed) begin
          trim_narrow   <= 1'b0;
          trim_selected <= 5'b10000;
          bit_index     <= 3'd4;
        end else if (bit_index != 3'd0) begin
          trim_selected <= trim_base + {2'd0, narrow_kept | 3'(trim_bit >> 1)};
          bit_index     <= bit_index - 3'd1;
        end else begin
          trim_selected <= trim_base + {2'd0, narrow_kept};
        end
      end else if (trim_step_end && !interrupt) begin
        if (bit_index != 3'd0) begin
          trim_selected <= trim_kept | (trim_bit >> 1);
          bit_index     <= bit_index - 3'd1;
        end else begin
          trim_selected <= trim_kept;
        end
      end

      if (entering || window_end) early_count <= 9'd0;
      else if (state == STATE_TRIM && counting) early_count <= early_total;

      // lms
      paired_zero     <= regressor_zero;
      paired_positive <= regressor_positive;

      if (start_direct || cold_start) gain <= start_gain;
      else if (rescale_busy && rescale_steps == 5'd0 && !interrupt)
        gain <= rescale_quotient[23:16] != 8'd0 ? 16'hffff : rescale_quotient[15:0];
      else if (lms_step && !limit_hit && !interrupt)
        gain <= gain_increase ? gain_raised[15:0] : gain_lowered[15:0];

      if (entering) begin
        cal_windows       <= 2'd0;
        gain_window_start <= gain;
      end else if (state == STATE_CALIBRATE && window_end) begin
        cal_windows       <= cal_windows + 2'd1;
        gain_window_start <= gain;
      end

      // status
      if (state_next == STATE_RESET) loss_of_lock <= 1'b0;
      else if (lock_lost && !interrupt) loss_of_lock <= 1'b1;

      // a hop keeps trim_done, because the trim in use still comes from a finished search
      if (clear_flags) begin
        cal_done  <= 1'b0;
        cal_fail  <= 1'b0;
        lock_fail <= 1'b0;
        if (!hop_start) trim_done <= 1'b0;
      end else if (!interrupt) begin
        if (calibrate_end && gain_settled) cal_done <= 1'b1;
        if (cal_fail_set) cal_fail <= 1'b1;
        if (state_next == STATE_HOLD) lock_fail <= 1'b1;
        if (trim_end) trim_done <= 1'b1;
      end
    end
  end

  logic running;
  assign running = state == STATE_BAND || state == STATE_ACQUIRE || state == STATE_TRIM
                   || state == STATE_CALIBRATE || state == STATE_LOCKED;

  assign band = band_manual ? band_register : band_selected;
  assign icp  = pump_current;

  // code table
  // each accumulator value keeps its own code, taken from G's line the first time the table runs
  // it, read on the falling edge and updated on the rising edge that pairs early with the cycle
  // that produced it
  logic [8:0]  table_code [16];
  logic        table_valid [16];
  logic [1:0]  lower_count [16];
  logic [1:0]  raise_count [16];
  logic        last_lowered [16];
  logic        moved [16];
  logic [2:0]  reversals [16];
  logic [3:0]  anchor_acc;
  logic [2:0]  anchor_raise;
  logic [2:0]  anchor_lower;
  logic signed [3:0] entry_net [16];
  logic [2:0]  zone_width;
  logic        zone_high;
  logic        table_was_running;
  logic [2:0]  lift_count;

  logic [3:0]  entry_acc;
  logic        entry_valid;
  logic        entry_raise_ok;
  logic        entry_lower_ok;
  logic        entry_line;
  logic [8:0]  entry_code;
  logic [3:0]  paired_acc;
  logic        paired_valid;
  logic        paired_raise_ok;
  logic        paired_lower_ok;
  logic        paired_high;

  logic       table_clear;
  logic       table_start;
  logic       table_active;
  logic       reading;
  logic       anchor_reading;
  logic       entry_reading;
  logic       asks_lower;
  logic       asks_raise;
  logic       lower_step;
  logic       raise_step;
  logic       entry_moves;
  logic       reversal;
  logic       widen;
  logic       widened;
  logic [2:0] width_needed;
  logic       lift_room;
  logic [7:0] lift_moment;
  logic       lift;
  logic [8:0] lift_code;
  logic       zone_up;
  logic       zone_down;
  logic [4:0] zone_top;
  logic [4:0] centre_top;
  logic [4:0] centre_bottom;
  logic [1:0] lower_now;
  logic [1:0] raise_now;
  logic signed [3:0] net_now;
  logic [4:0] zone_start;
  logic [4:0] zone_half;
  logic       dithering;
  logic       seed;

  // the locked table starts again from G's line, which then holds the fitted gain, because a code
  // left by calibrate's dithering can sit on the far side of a long step of the delay line
  assign table_start  = table_running && !table_was_running;
  assign table_clear  = cold_start || start_direct || channel_change
                        || (state_next == STATE_CALIBRATE && entering) || (table_start && !dithering);
  assign table_active = table_running && table_was_running;

  // calibrate decides at one point that dithers around the anchor's edge
  assign dithering = state == STATE_CALIBRATE;

  // an entry takes the code that G's line gave it in the cycle just loaded
  assign seed = table_running && entry_line && !table_clear;

  // readings
  // the sense flop decides at the top of its zone in the upper phase, where early asks for a
  // smaller code, and at the bottom in the lower phase, where no early asks for a larger one
  assign reading        = table_active && paired_valid && table_valid[paired_acc];
  assign anchor_reading = reading && paired_acc == anchor_acc;
  assign entry_reading  = reading && paired_acc != anchor_acc;
  // an entry reading counts only while the anchor has no count past the centre on the same side,
  // because a drift that moves the anchor too is the loop's common mode, which the zone follows
  assign asks_lower     = paired_high && early && anchor_raise == 3'd0;
  assign asks_raise     = !paired_high && !early && anchor_lower == 3'd0;

  assign lower_now   = lower_count[paired_acc];
  assign raise_now   = raise_count[paired_acc];
  assign net_now     = entry_net[paired_acc];
  assign lower_step  = entry_reading && paired_lower_ok
                       && (dithering ? early && net_now == -ENTRY_NET : asks_lower && lower_now == ENTRY_READINGS);
  assign raise_step  = entry_reading && paired_raise_ok
                       && (dithering ? !early && net_now == ENTRY_NET : asks_raise && raise_now == ENTRY_READINGS);
  assign entry_moves = lower_step || raise_step;
  assign reversal    = entry_moves && moved[paired_acc] && last_lowered[paired_acc] != lower_step;

  // an entry that keeps stepping back and forth in locked has no code inside the zone, which
  // happens where a step of the delay line is longer than the average the width was sized for, so
  // the zone widens by one trim step; past LIFT_WIDENS the step is a gap and the table is lifted,
  // and the zone goes on widening only where no lift is left
  assign widened   = {1'b0, zone_width} >= {1'b0, width_needed} + {1'b0, LIFT_WIDENS}
                     || zone_width == ZONE_WIDTH_MAX;
  assign lift      = reversal && reversals[paired_acc] == WIDEN_REVERSALS && !dithering && widened
                     && lift_count != LIFT_MAX && lift_room && !seed;
  assign widen     = reversal && reversals[paired_acc] == WIDEN_REVERSALS && zone_width != ZONE_WIDTH_MAX
                     && !dithering && !lift;
  assign lift_code = 9'(lift_count) * LIFT_CODES;

  // a lift must leave every entry within the code limit; the slope sums take it as LIFT_CODES on
  // every entry in use
  always_comb begin
    lift_room   = 1'b1;
    lift_moment = 8'd0;
    for (int i = 0; i < 16; i++) begin
      if (table_valid[i]) begin
        if ({1'b0, table_code[i]} + {1'b0, LIFT_CODES} > {1'b0, code_limit}) lift_room = 1'b0;
        lift_moment = lift_moment + 8'(4'(modulus_less_one - 5'(i)));
      end
    end
  end

  assign zone_top = zone_trim + {2'd0, zone_width};

  // the anchor decides at the centre of the zone, one trim step wide for an odd width and two for
  // an even one, so every entry ends on a code within about half a zone of the anchor's edge
  assign centre_top    = zone_trim + {2'd0, 3'(zone_width - 3'd1) >> 1};
  assign centre_bottom = zone_top - {2'd0, 3'(zone_width - 3'd1) >> 1};

  // zone width from G: one DTC step is 512000 / (P * G) ps with G in 1/256 of a step, so w trim
  // steps of trim_step / 16 ps cover it once w * trim_step * P * G reaches 16 * 512000; the 1/16
  // added keeps the zone over one step while G is a few percent off
  localparam logic [30:0] STEP_COVER = 31'd8704000;

  // the width is found serially and over again, P * G from P additions of G and then w *
  // trim_step additions of that for w from 1 up; a pass takes at most about 320 cycles, well
  // inside the trim search ahead of locked
  logic        sizing_multiply;
  logic [7:0]  sizing_count;
  logic [23:0] sizing_product;
  logic [30:0] sizing_total;
  logic [30:0] sizing_next;
  logic [2:0]  sizing_width;
  logic [3:0]  sizing_repeat;
  logic        sizing_width_done;

  assign sizing_next       = sizing_total + {7'd0, sizing_product};
  assign sizing_width_done = {1'b0, sizing_repeat} + 5'd1 >= {1'b0, trim_step};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sizing_multiply <= 1'b1;
      sizing_count    <= 8'd0;
      sizing_product  <= 24'd0;
      sizing_total    <= 31'd0;
      sizing_width    <= 3'd1;
      sizing_repeat   <= 4'd0;
      width_needed    <= ZONE_WIDTH_MAX;
    end else if (sizing_multiply) begin
      if (sizing_count == period_now) begin
        sizing_multiply <= 1'b0;
        sizing_total    <= 31'd0;
        sizing_width    <= 3'd1;
        sizing_repeat   <= 4'd0;
      end else begin
        sizing_count   <= sizing_count + 8'd1;
        sizing_product <= sizing_product + {8'd0, gain};
      end
    end else begin
      sizing_total <= sizing_next;
      if (!sizing_width_done) begin
        sizing_repeat <= sizing_repeat + 4'd1;
      end else if (sizing_next >= STEP_COVER || sizing_width == ZONE_WIDTH_MAX) begin
        width_needed    <= sizing_width;
        sizing_multiply <= 1'b1;
        sizing_count    <= 8'd0;
        sizing_product  <= 24'd0;
      end else begin
        sizing_width  <= sizing_width + 3'd1;
        sizing_repeat <= 4'd0;
      end
    end
  end

  // the zone opens around the trim that the last search found and follows the anchor
  assign zone_half  = {3'd0, width_needed[2:1]};
  assign zone_start = trim_selected < zone_half ? 5'd0
                      : (trim_selected - zone_half > 5'd31 - {2'd0, width_needed}
                         ? 5'd31 - {2'd0, width_needed} : trim_selected - zone_half);
  // in calibrate zone_trim is the decision point that follows the anchor, one trim step a reading
  assign zone_up    = anchor_reading && zone_trim != 5'd0 && early
                      && (dithering || (paired_high && anchor_raise == ANCHOR_READINGS));
  assign zone_down  = anchor_reading && !early
                      && (dithering ? zone_trim != 5'd31
                          : !paired_high && anchor_lower == ANCHOR_READINGS && zone_top != 5'd31);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 16; i++) begin
        table_code[i]   <= 9'd0;
        table_valid[i]  <= 1'b0;
        entry_net[i]    <= 4'sd0;
        lower_count[i]  <= 2'd0;
        raise_count[i]  <= 2'd0;
        last_lowered[i] <= 1'b0;
        moved[i]        <= 1'b0;
        reversals[i]    <= 3'd0;
      end
      anchor_acc        <= 4'd0;
      anchor_raise      <= 3'd0;
      anchor_lower      <= 3'd0;
      zone_trim         <= 5'd16;
      zone_width        <= 3'd1;
      table_was_running <= 1'b0;
      lift_count        <= 3'd0;
      paired_acc        <= 4'd0;
      paired_valid      <= 1'b0;
      paired_raise_ok   <= 1'b0;
      paired_lower_ok   <= 1'b0;
      paired_high       <= 1'b1;
    end else begin
      table_was_running <= table_running;
      paired_acc        <= entry_acc;
      paired_valid      <= entry_valid;
      paired_raise_ok   <= entry_raise_ok;
      paired_lower_ok   <= entry_lower_ok;
      paired_high       <= zone_high;

      if (table_clear) begin
        for (int i = 0; i < 16; i++) begin
          table_valid[i]  <= 1'b0;
          entry_net[i]    <= 4'sd0;
          lower_count[i]  <= 2'd0;
          raise_count[i]  <= 2'd0;
          last_lowered[i] <= 1'b0;
          moved[i]        <= 1'b0;
          reversals[i]    <= 3'd0;
        end
        anchor_acc <= 4'd0;
        lift_count <= 3'd0;
      end else begin
        if (lift) lift_count <= lift_count + 3'd1;

        // the anchor is the largest accumulator value in use, M - 1 on every channel whose K and
        // M have no common factor
        if (running && entry_acc > anchor_acc) anchor_acc <= entry_acc;

        if (seed) begin
          table_code[entry_acc]  <= entry_code;
          table_valid[entry_acc] <= 1'b1;
        end

        if (table_start || lift) begin
          for (int i = 0; i < 16; i++) begin
            entry_net[i]    <= 4'sd0;
            lower_count[i]  <= 2'd0;
            raise_count[i]  <= 2'd0;
            moved[i]        <= 1'b0;
            reversals[i]    <= 3'd0;
            if (lift && table_valid[i]) table_code[i] <= table_code[i] + LIFT_CODES;
          end
        end else if (entry_reading && dithering) begin
          if (entry_moves) begin
            entry_net[paired_acc]  <= 4'sd0;
            table_code[paired_acc] <= lower_step ? table_code[paired_acc] - 9'd1 : table_code[paired_acc] + 9'd1;
          end else if (early && net_now != -ENTRY_NET) entry_net[paired_acc] <= net_now - 4'sd1;
          else if (!early && net_now != ENTRY_NET) entry_net[paired_acc] <= net_now + 4'sd1;
        end else if (entry_reading) begin
          if (entry_moves) begin
            lower_count[paired_acc] <= 2'd0;
            raise_count[paired_acc] <= 2'd0;
            table_code[paired_acc]  <= lower_step ? table_code[paired_acc] - 9'd1
                                                  : table_code[paired_acc] + 9'd1;
            last_lowered[paired_acc] <= lower_step;
            moved[paired_acc]        <= 1'b1;
            if (!reversal) reversals[paired_acc] <= 3'd0;
            else if (reversals[paired_acc] == WIDEN_REVERSALS) reversals[paired_acc] <= 3'd0;
            else reversals[paired_acc] <= reversals[paired_acc] + 3'd1;
          end else if (paired_high) begin
            if (!asks_lower) lower_count[paired_acc] <= 2'd0;
            else if (lower_now != ENTRY_READINGS) lower_count[paired_acc] <= lower_now + 2'd1;
          end else begin
            if (!asks_raise) raise_count[paired_acc] <= 2'd0;
            else if (raise_now != ENTRY_READINGS) raise_count[paired_acc] <= raise_now + 2'd1;
          end
        end
      end

      if (cold_start || start_direct) zone_width <= 3'd1;
      else if (table_start || (table_running && dithering) || lift) zone_width <= width_needed;
      else if (widen) zone_width <= zone_width + 3'd1;

      if (table_start) begin
        zone_trim    <= dithering ? trim_selected : zone_start;
        anchor_raise <= 3'd0;
        anchor_lower <= 3'd0;
      end else if (widen && zone_top == 5'd31) begin
        zone_trim <= zone_trim - 5'd1;
      end else if (anchor_reading) begin
        if (zone_up || zone_down) begin
          zone_trim    <= zone_up ? zone_trim - 5'd1 : zone_trim + 5'd1;
          anchor_raise <= 3'd0;
          anchor_lower <= 3'd0;
        end else if (!dithering && paired_high) begin
          if (!early) anchor_raise <= 3'd0;
          else if (anchor_raise != ANCHOR_READINGS) anchor_raise <= anchor_raise + 3'd1;
        end else if (!dithering) begin
          if (early) anchor_lower <= 3'd0;
          else if (anchor_lower != ANCHOR_READINGS) anchor_lower <= anchor_lower + 3'd1;
        end
      end
    end
  end

  // slope of the table
  // fit_sum holds the sum of x * code and fit_norm the sum of x * x over the entries the table
  // holds, with x = M - 1 - acc, so G * fit_norm = 256 * fit_sum puts G on the least-squares line
  // through code 0 at x = 0; fit_mean averages 256 * fit_sum over about 128 cycles, because the
  // entries keep stepping around their codes in calibrate, and G steps toward it when the step
  // brings it nearer
  logic [15:0]        fit_sum;
  logic [10:0]        fit_norm;
  logic [24:0]        fit_mean;
  logic signed [25:0] fit_drift;
  logic [24:0]        fit_seed;
  logic [3:0]         seed_weight;
  logic [3:0]         step_weight;
  logic [28:0]        fit_line;
  logic [18:0]        fit_step;
  logic signed [29:0] fit_error;
  logic signed [29:0] fit_band;

  assign seed_weight = 4'(modulus_less_one - {1'b0, entry_acc});
  assign step_weight = 4'(modulus_less_one - {1'b0, paired_acc});
  assign fit_line    = 29'(gain) * 29'({fit_norm, 1'b0});
  assign fit_step    = 19'(gain_step[7:0]) * 19'(fit_norm);
  assign fit_drift   = signed'({2'd0, fit_sum, 8'd0}) - signed'({1'b0, fit_mean});
  assign fit_seed    = seed ? {4'd0, 13'(seed_weight * entry_code), 8'd0} : 25'd0;
  assign fit_error   = signed'({4'd0, fit_mean, 1'b0}) - signed'({1'b0, fit_line});
  assign fit_band    = signed'({11'd0, fit_step});
  assign fit_raise   = fit_error > fit_band;
  assign fit_lower   = fit_error < -fit_band;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fit_sum  <= 16'd0;
      fit_norm <= 11'd0;
      fit_mean <= 25'd0;
    end else if (table_clear) begin
      fit_sum  <= 16'd0;
      fit_norm <= 11'd0;
      fit_mean <= 25'd0;
    end else begin
      fit_mean <= 25'(signed'({1'b0, fit_mean}) + signed'({1'b0, fit_seed}) + (fit_drift >>> 7));
      fit_sum <= fit_sum + (seed ? 16'(seed_weight * entry_code) : 16'd0)
                 + (lift ? 16'(lift_moment) * 16'(LIFT_CODES) : 16'd0)
                 + (raise_step && !lift ? {12'd0, step_weight} : 16'd0)
                 - (lower_step && !lift ? {12'd0, step_weight} : 16'd0);
      if (seed) fit_norm <= fit_norm + 11'(seed_weight * seed_weight);
    end
  end

  // an acc left above a modulus that was lowered by a channel change, or a start acc out of
  // range, is taken as 0 so that the residue never wraps
  logic [3:0] acc_source;
  logic [3:0] acc_now;

  assign acc_source = load ? start_acc : acc;
  assign acc_now    = {1'b0, acc_source} < modulus ? acc_source : 4'd0;

  // accumulator step and code
  logic [4:0]  sum;
  logic        carry;
  logic [3:0]  acc_next;
  logic [2:0]  modsel_next;
  logic [3:0]  residue;
  logic [11:0] code_full;
  logic [8:0]  code_next;

  assign sum      = {1'b0, acc_now} + {1'b0, frac};
  assign carry    = sum >= modulus;
  assign acc_next = carry ? 4'(sum - modulus) : sum[3:0];

  assign modsel_next = 3'(nint - 4'd8) + {2'd0, carry};

  assign residue   = 4'(modulus_less_one - {1'b0, acc_now});
  assign code_full = 12'(({4'd0, gain} * {16'd0, residue} + 20'd128) >> 8);

  // the table's code where it holds one, otherwise G's line, clamped to the code limit
  logic [8:0] line_code;
  logic       from_table;
  logic [8:0] table_now;

  assign line_code  = code_full > {3'd0, code_limit} ? code_limit : code_full[8:0];
  assign from_table = table_enable && table_valid[acc_now];
  assign table_now  = table_code[acc_now];
  assign code_next  = !from_table ? line_code : (table_now > code_limit ? code_limit : table_now);

  // an entry that is seeded after a lift takes G's line raised by the lift
  logic [9:0] lifted_sum;
  logic [8:0] lifted_code;

  assign lifted_sum  = {1'b0, line_code} + {1'b0, lift_code};
  assign lifted_code = lifted_sum > {1'b0, code_limit} ? code_limit : lifted_sum[8:0];

  // regressor 2·acc − (M − 1) of the code loaded on this edge, as sign and zero
  logic [5:0] acc_doubled;
  logic       regressor_zero_next;
  logic       regressor_positive_next;

  assign acc_doubled             = {1'b0, acc_now, 1'b0};
  assign regressor_zero_next     = acc_doubled == {1'b0, modulus_less_one};
  assign regressor_positive_next = acc_doubled > {1'b0, modulus_less_one};

  // falling edge, so a new code and modsel are settled half a period before the reference
  // edge that uses them
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc                <= 4'd0;
      dtc                <= 9'd0;
      modsel             <= 3'd0;
      regressor_zero     <= 1'b1;
      regressor_positive <= 1'b0;
      entry_acc          <= 4'd0;
      entry_raise_ok     <= 1'b0;
      entry_lower_ok     <= 1'b0;
      entry_line         <= 1'b0;
      entry_code         <= 9'd0;
    end else if (running) begin
      acc                <= acc_next;
      dtc                <= code_next;
      modsel             <= modsel_next;
      regressor_zero     <= regressor_zero_next;
      regressor_positive <= regressor_positive_next;
      entry_acc          <= acc_now;
      entry_raise_ok     <= table_now < code_limit;
      entry_lower_ok     <= table_now != 9'd0;
      entry_line         <= table_enable && !table_valid[acc_now];
      entry_code         <= lifted_code;
    end else begin
      acc                <= 4'd0;
      dtc                <= 9'd0;
      modsel             <= 3'(nint - 4'd8);
      regressor_zero     <= 1'b1;
      regressor_positive <= 1'b0;
      entry_acc          <= 4'd0;
      entry_raise_ok     <= 1'b0;
      entry_lower_ok     <= 1'b0;
      entry_line         <= 1'b0;
      entry_code         <= 9'd0;
    end
  end

  // sense trim
  // the zone edge changes on the falling edge inside the anchor's cycle and the anchor's centre
  // point on the falling edge before it, each after that cycle's decision and long before the
  // next ref_d, so no trim step lands under a timed edge
  logic       zone_high_next;
  logic [3:0] dither_count;
  logic [3:0] dither_order;
  logic [3:0] dither_level;
  logic [6:0] dither_sum;
  logic [4:0] dither_trim;

  assign zone_high_next = table_active && entry_acc == anchor_acc ? !zone_high : zone_high;

  // in calibrate each fractional period decides at zone_trim plus an offset from -w to +w trim
  // steps, with w the zone width of about one DTC step; the offsets follow a bit-reversed count, so
  // they spread evenly over 16 periods and the codes settle on average where their edges meet the
  // anchor's, to a fraction of a DTC step
  assign dither_order  = {dither_count[0], dither_count[1], dither_count[2], dither_count[3]};
  assign dither_level  = 4'((8'(dither_order) * 8'({zone_width, 1'b1})) >> 4);
  assign dither_sum    = {2'd0, zone_trim} + {3'd0, dither_level};
  assign dither_trim   = dither_sum < {4'd0, zone_width} ? 5'd0
                         : (dither_sum - {4'd0, zone_width} > 7'd31 ? 5'd31
                            : 5'(dither_sum - {4'd0, zone_width}));

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim         <= 5'd16;
      zone_high    <= 1'b1;
      entry_valid  <= 1'b0;
      dither_count <= 4'd0;
    end else begin
      entry_valid <= table_active;
      if (table_active && dithering) begin
        if (entry_acc == anchor_acc) begin
          dither_count <= dither_count + 4'd1;
          trim         <= dither_trim;
        end
      end else if (table_active) begin
        zone_high <= zone_high_next;
        if (acc_now == anchor_acc) trim <= zone_high ? centre_top : centre_bottom;
        else trim <= zone_high_next ? zone_trim : zone_top;
      end else begin
        zone_high <= 1'b1;
        trim      <= trim_selected;
      end
    end
  end

  // register read
  always_comb begin
    case (addr)
      ADDR_CONTROL:    rdata = {10'd0, band_manual, lms_enable, start_state, 1'b0, control_enable};
      ADDR_DIVIDE:     rdata = {3'd0, modulus, frac, nint};
      ADDR_BAND:       rdata = {10'd0, band};
      ADDR_PUMP:       rdata = {14'd0, pump_current};
      ADDR_LMS:        rdata = {13'd0, mu};
      ADDR_STATUS:     rdata = {5'd0, state, track, trim_done, refused, lock_fail, cal_fail, cal_done,
                                loss_of_lock, state == STATE_LOCKED};
      ADDR_GAIN:       rdata = gain;
      ADDR_COUNT:      rdata = {4'd0, last_count};
      ADDR_START_GAIN: rdata = start_gain;
      ADDR_CODE_LIMIT: rdata = {7'd0, code_limit};
      ADDR_START_ACC:  rdata = {12'd0, start_acc};
      ADDR_TRIM:       rdata = {11'd0, trim};
      ADDR_TABLE:      rdata = {zone_trim, zone_width, trim_step, lift_count, table_enable};
      ADDR_ENTRY:      rdata = {entry_select, table_valid[entry_select], 2'd0, table_code[entry_select]};
      default:         rdata = 16'd0;
    endcase
  end

endmodule
