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
  output logic [1:0]  icp
);

  typedef enum logic [2:0] {
    STATE_RESET     = 3'd0,
    STATE_BIAS      = 3'd1,
    STATE_BAND      = 3'd2,
    STATE_ACQUIRE   = 3'd3,
    STATE_CALIBRATE = 3'd4,
    STATE_LOCKED    = 3'd5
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

  state_t      state;
  logic [5:0]  band_selected;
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
      mu             <= 3'd0;
      start_gain     <= 16'd0;
      code_limit     <= 9'd511;
      start_acc      <= 4'd0;
    end else if (write) begin
      case (addr)
        ADDR_CONTROL: begin
          control_enable <= wdata[0];
          start_state    <= wdata[3:2];
          lms_enable     <= wdata[4];
          band_manual    <= wdata[5];
        end
        ADDR_DIVIDE: begin
          nint    <= wdata[3:0];
          frac    <= wdata[7:4];
          modulus <= wdata[12:8];
        end
        ADDR_BAND:       band_register <= wdata[5:0];
        ADDR_PUMP:       pump_current  <= wdata[1:0];
        ADDR_LMS:        mu            <= wdata[2:0];
        ADDR_START_GAIN: start_gain    <= wdata;
        ADDR_CODE_LIMIT: code_limit    <= wdata[8:0];
        ADDR_START_ACC:  start_acc     <= wdata[3:0];
        default: ;
      endcase
    end
  end

  // next state
  logic   enable_next;
  state_t state_next;
  logic   running_next;

  assign enable_next  = write && addr == ADDR_CONTROL ? wdata[0] : control_enable;

  // enable alone enters bias, which powers the ring and bias with preset still high; the bias
  // wait and the band search are not built, so the logic holds there until a direct start
  always_comb begin
    if (start_direct) state_next = start_target;
    else if (!enable_next) state_next = STATE_RESET;
    else if (state == STATE_RESET) state_next = STATE_BIAS;
    else state_next = state;
  end

  assign running_next = state_next == STATE_ACQUIRE || state_next == STATE_CALIBRATE
                        || state_next == STATE_LOCKED;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= STATE_RESET;
      band_selected <= 6'd32;
      gain          <= 16'd0;
      load          <= 1'b0;
      enable        <= 1'b0;
      preset        <= 1'b1;
    end else begin
      state  <= state_next;
      load   <= start_direct;
      enable <= state_next != STATE_RESET;
      preset <= !running_next;
      if (start_direct) begin
        band_selected <= band_register;
        gain          <= start_gain;
      end
    end
  end

  logic running;
  assign running = state == STATE_ACQUIRE || state == STATE_CALIBRATE || state == STATE_LOCKED;

  assign band = band_manual ? band_register : band_selected;
  assign icp  = pump_current;

  // channel limits
  // out-of-range fields, and an acc left above a modulus that was lowered while running, are
  // forced to legal values so that the residue never wraps
  logic [4:0] modulus_used;
  logic [3:0] frac_used;
  logic [3:0] acc_source;
  logic [3:0] acc_now;

  assign modulus_used = modulus < 5'd2 ? 5'd2 : (modulus > 5'd16 ? 5'd16 : modulus);
  assign frac_used    = {1'b0, frac} < modulus_used ? frac : 4'd0;
  assign acc_source   = load ? start_acc : acc;
  assign acc_now      = {1'b0, acc_source} < modulus_used ? acc_source : 4'd0;

  // accumulator step and code
  logic [4:0]  sum;
  logic        carry;
  logic [3:0]  acc_next;
  logic [4:0]  ratio;
  logic [2:0]  modsel_next;
  logic [3:0]  residue;
  logic [11:0] code_full;
  logic [8:0]  code_next;

  assign sum      = {1'b0, acc_now} + {1'b0, frac_used};
  assign carry    = sum >= modulus_used;
  assign acc_next = carry ? 4'(sum - modulus_used) : sum[3:0];

  assign ratio       = {1'b0, nint} + {4'd0, carry};
  assign modsel_next = ratio < 5'd8 ? 3'd0 : (ratio > 5'd15 ? 3'd7 : 3'(ratio - 5'd8));

  assign residue   = 4'(modulus_used - 5'd1 - {1'b0, acc_now});
  assign code_full = 12'(({4'd0, gain} * {16'd0, residue} + 20'd128) >> 8);
  assign code_next = code_full > {3'd0, code_limit} ? code_limit : code_full[8:0];

  // falling edge, so a new code and modsel are settled half a period before the reference
  // edge that uses them
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc    <= 4'd0;
      dtc    <= 9'd0;
      modsel <= 3'd0;
    end else if (running) begin
      acc    <= acc_next;
      dtc    <= code_next;
      modsel <= modsel_next;
    end else begin
      acc    <= 4'd0;
      dtc    <= 9'd0;
      modsel <= nint < 4'd8 ? 3'd0 : 3'(nint - 4'd8);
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
      ADDR_STATUS:     rdata = {5'd0, state, 7'd0, state == STATE_LOCKED};
      ADDR_GAIN:       rdata = gain;
      ADDR_COUNT:      rdata = 16'd0;
      ADDR_START_GAIN: rdata = start_gain;
      ADDR_CODE_LIMIT: rdata = {7'd0, code_limit};
      ADDR_START_ACC:  rdata = {12'd0, start_acc};
      default:         rdata = 16'd0;
    endcase
  end

  // inputs for the sequencer and the LMS
  logic unused_inputs;
  assign unused_inputs = ^{early, div, lms_enable, mu};

endmodule
