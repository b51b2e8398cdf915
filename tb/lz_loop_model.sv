`timescale 1ps/1fs

module lz_loop_model (
  input  logic       reference,
  input  logic       enable,
  input  logic       preset,
  input  logic [5:0] band,
  input  logic [2:0] modsel,
  input  logic [8:0] dtc,
  input  logic [1:0] icp,
  input  logic [4:0] trim,
  input  logic       track,
  output logic       div,
  output logic       early
);

  // the grid sits off the reference edges, so no input is read in the time slot where it changes
  localparam real STEP = 250.0;
  localparam real GRID_OFFSET = 125.0;
  localparam real DIV_HIGH = 4.0;
  localparam real DETECTOR_GAIN = 1.2;
  localparam real SEGMENT = 64.0;
  localparam real CODE_SPAN = 511.0;

  // corner
  real   vdd = 0.0;
  real   vmid = 0.0;
  real   res_scale = 1.0;
  real   cap_scale = 1.0;
  real   dtc_step = 1.0;
  real   window_bottom = 0.0;
  real   window_top = 0.0;
  real   f_low [0:63];
  real   f_high [0:63];
  bit    table_loaded = 1'b0;

  // case settings, in ps unless named otherwise
  real    table_scale;
  real    tuning_scale;
  real    dtc_gain;
  real    dtc_offset;
  real    inl_bow;
  real    inl_segment;
  real    segment_offset [0:7];
  real    bit_error [0:5];
  real    pump_offset;
  real    sense_offset;
  real    trim_step;
  integer sense_stuck;

  // slow second tuning input: while track is high it integrates vtune against vmid with time
  // constant slow_tau (ps) into a relative frequency shift, scaled by the band's own tuning so that
  // vtune returns to vmid with that time constant; it holds while track is low, returns to zero
  // while enable is low and stops at +-slow_range; a slow_tau of 0 leaves the ring without it
  real    slow_tau;
  real    slow_range;
  real    slow_shift = 0.0;

  // drift of the oscillator's frequency, relative, moving toward drift_goal by drift_rate per ps
  real    drift = 0.0;
  real    drift_goal;
  real    drift_rate;

  // filter of lz_lf before the corner scaling, in ohm and farad
  real r2 = 0.0;
  real c1 = 0.0;
  real c2 = 0.0;
  real r3 = 0.0;
  real c3 = 0.0;

  // state
  real    v1 = 0.0;
  real    v2 = 0.0;
  real    v3 = 0.0;
  real    m00, m01, m02, m10, m11, m12, m20, m21, m22;
  real    c1_scaled = 1.0;
  real    remaining = 0.0;
  bit     running = 1'b0;
  bit     edge_pending = 1'b0;
  real    div_time = 0.0;
  bit     div_new = 1'b0;
  real    refd_time = 0.0;
  bit     refd_new = 1'b0;
  bit     up = 1'b0;
  bit     down = 1'b0;
  real    up_time = 0.0;
  real    down_time = 0.0;
  real    phase_error = 0.0;
  integer double_edges = 0;
  integer late_samples = 0;

  real    error_min = 0.0;
  real    error_max = 0.0;
  bit     error_seen = 1'b0;

  initial begin
    div = 1'b0;
    early = 1'b0;
    defaults();
  end

  task automatic defaults;
    table_scale = 1.0;
    tuning_scale = 1.0;
    dtc_gain = 1.0;
    dtc_offset = 60.0;
    inl_bow = 0.7;
    inl_segment = 0.7;
    for (integer i = 0; i < 8; i = i + 1) segment_offset[i] = 0.0;
    for (integer i = 0; i < 6; i = i + 1) bit_error[i] = 0.0;
    pump_offset = 3.0;
    sense_offset = 1.0;
    trim_step = 0.5;
    sense_stuck = -1;
    slow_tau = 0.0;
    slow_range = 0.25;
    drift_goal = 0.0;
    drift_rate = 0.0;
    drift = 0.0;
  endtask

  task automatic clear_record;
    error_seen = 1'b0;
    error_min = 0.0;
    error_max = 0.0;
  endtask

  // corner and table
  task automatic set_corner(input real supply, input real resistor_scale, input real capacitor_scale,
                            input real step);
    vdd = supply;
    vmid = supply / 2.0;
    res_scale = resistor_scale;
    cap_scale = capacitor_scale;
    dtc_step = step;
    build_filter();
  endtask

  task automatic set_filter(input real resistor2, input real capacitor1, input real capacitor2,
                            input real resistor3, input real capacitor3);
    r2 = resistor2;
    c1 = capacitor1;
    c2 = capacitor2;
    r3 = resistor3;
    c3 = capacitor3;
    build_filter();
  endtask

  // a failed read leaves table_loaded low, and the testbench stops on it
  task automatic load_table(input string path);
    integer file;
    integer count;
    integer rows;
    integer index;
    real    low;
    real    high;
    real    bottom;
    real    top;
    string  line;
    table_loaded = 1'b0;
    window_bottom = 0.0;
    window_top = 0.0;
    rows = 0;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("ERROR: cannot open band table %s", path);
      return;
    end
    while (!$feof(file)) begin
      line = "";
      count = $fgets(line, file);
      if (count == 0 || line.len() < 2) continue;
      if (line[0] == "#") begin
        count = $sscanf(line, "# band f_ghz at vtune %f and %f", bottom, top);
        if (count == 2) begin
          window_bottom = bottom;
          window_top = top;
        end
        continue;
      end
      count = $sscanf(line, "%d %f %f", index, low, high);
      if (count != 3 || index != rows || rows >= 64 || !(low > 0.0) || !(high > low)) begin
        $display("ERROR: band table %s, bad row: %s", path, line);
        $fclose(file);
        return;
      end
      f_low[rows] = low;
      f_high[rows] = high;
      rows = rows + 1;
    end
    $fclose(file);
    if (rows != 64 || !(window_top > window_bottom) || !(window_bottom > 0.0)) begin
      $display("ERROR: band table %s has %0d rows and window %.3f to %.3f V", path, rows,
               window_bottom, window_top);
      return;
    end
    table_loaded = 1'b1;
  endtask

  // trapezoidal step of the three filter nodes, (I - hA/2)^-1 (I + hA/2)
  task automatic build_filter;
    real h;
    real a00, a01, a02, a10, a11, a20, a22;
    real p00, p01, p02, p10, p11, p12, p20, p21, p22;
    real q00, q01, q02, q10, q11, q12, q20, q21, q22;
    real i00, i01, i02, i10, i11, i12, i20, i21, i22;
    real determinant;
    if (!(c1 > 0.0) || !(r2 > 0.0) || !(c2 > 0.0) || !(r3 > 0.0) || !(c3 > 0.0)) return;
    h = STEP * 1.0e-12;
    c1_scaled = c1 * cap_scale;
    a00 = -(1.0 / (r2 * res_scale) + 1.0 / (r3 * res_scale)) / c1_scaled;
    a01 = 1.0 / (r2 * res_scale * c1_scaled);
    a02 = 1.0 / (r3 * res_scale * c1_scaled);
    a10 = 1.0 / (r2 * res_scale * c2 * cap_scale);
    a11 = -a10;
    a20 = 1.0 / (r3 * res_scale * c3 * cap_scale);
    a22 = -a20;

    p00 = 1.0 - h / 2.0 * a00;  p01 = -h / 2.0 * a01;  p02 = -h / 2.0 * a02;
    p10 = -h / 2.0 * a10;       p11 = 1.0 - h / 2.0 * a11;  p12 = 0.0;
    p20 = -h / 2.0 * a20;       p21 = 0.0;  p22 = 1.0 - h / 2.0 * a22;
    q00 = 1.0 + h / 2.0 * a00;  q01 = h / 2.0 * a01;  q02 = h / 2.0 * a02;
    q10 = h / 2.0 * a10;        q11 = 1.0 + h / 2.0 * a11;  q12 = 0.0;
    q20 = h / 2.0 * a20;        q21 = 0.0;  q22 = 1.0 + h / 2.0 * a22;

    determinant = p00 * (p11 * p22 - p12 * p21) - p01 * (p10 * p22 - p12 * p20)
                  + p02 * (p10 * p21 - p11 * p20);
    i00 = (p11 * p22 - p12 * p21) / determinant;
    i01 = (p02 * p21 - p01 * p22) / determinant;
    i02 = (p01 * p12 - p02 * p11) / determinant;
    i10 = (p12 * p20 - p10 * p22) / determinant;
    i11 = (p00 * p22 - p02 * p20) / determinant;
    i12 = (p02 * p10 - p00 * p12) / determinant;
    i20 = (p10 * p21 - p11 * p20) / determinant;
    i21 = (p01 * p20 - p00 * p21) / determinant;
    i22 = (p00 * p11 - p01 * p10) / determinant;

    m00 = i00 * q00 + i01 * q10 + i02 * q20;
    m01 = i00 * q01 + i01 * q11 + i02 * q21;
    m02 = i00 * q02 + i01 * q12 + i02 * q22;
    m10 = i10 * q00 + i11 * q10 + i12 * q20;
    m11 = i10 * q01 + i11 * q11 + i12 * q21;
    m12 = i10 * q02 + i11 * q12 + i12 * q22;
    m20 = i20 * q00 + i21 * q10 + i22 * q20;
    m21 = i20 * q01 + i21 * q11 + i22 * q21;
    m22 = i20 * q02 + i21 * q12 + i22 * q22;
  endtask

  // oscillator, GHz
  function real frequency(input integer code, input real vtune);
    real v;
    real low;
    real high;
    real centre;
    real f;
    v = vtune < 0.0 ? 0.0 : (vtune > vdd ? vdd : vtune);
    low = f_low[code];
    high = f_high[code];
    centre = (window_bottom + window_top) / 2.0;
    f = (low + high) / 2.0 + tuning_scale * (high - low) * (v - centre) / (window_top - window_bottom);
    f = f * (1.0 + drift + slow_shift);
    return f > 0.0 ? table_scale * f : 0.0;
  endfunction

  // tuning gain of a band against its frequency at vmid, per volt
  function real relative_gain(input integer code);
    return tuning_scale * (f_high[code] - f_low[code]) / (window_top - window_bottom)
           / ((f_low[code] + f_high[code]) / 2.0);
  endfunction

  // band frequency at vmid with the case's scaling, for the checks
  function real band_frequency(input integer code);
    return frequency(code, vmid);
  endfunction

  // DTC transfer with a bow and a step at each coarse segment, INL in DTC steps, plus the offset of
  // each coarse segment and the weight error of each fine bit in ps, as the model's delay line
  function real dtc_delay(input integer code);
    real x;
    real bow;
    real segment;
    real mismatch;
    x = code / CODE_SPAN;
    bow = inl_bow * dtc_step * 4.0 * x * (1.0 - x);
    segment = inl_segment * dtc_step * ($floor(code / SEGMENT) - code / SEGMENT);
    mismatch = segment_offset[code / 64];
    for (integer i = 0; i < 6; i = i + 1)
      if ((code >> i) % 2 == 1) mismatch = mismatch + bit_error[i];
    return dtc_offset + dtc_gain * dtc_step * code + bow + segment + mismatch;
  endfunction

  // codes that put each accumulator value's edge on the ideal line through code 0, fitted by
  // least squares through code 0; the first crossing of the interpolated delay line counts, and
  // -1 means a target beyond the code limit
  function real fitted_gain(input real period, input integer modulus, input integer limit);
    real    target;
    real    top;
    real    code;
    real    moment;
    real    norm;
    integer c;
    moment = 0.0;
    norm = 0.0;
    for (integer x = 1; x < modulus; x = x + 1) begin
      target = dtc_delay(0) + x * period / modulus;
      c = 0;
      while (c < limit && dtc_delay(c + 1) < target) c = c + 1;
      if (c >= limit) return -1.0;
      top = dtc_delay(c + 1);
      code = c + (target - dtc_delay(c)) / (top - dtc_delay(c));
      moment = moment + x * code;
      norm = norm + x * x;
    end
    return moment / norm;
  endfunction

  // largest distance from the line through codes 0 and limit
  function real nonlinearity(input integer limit);
    real worst;
    real distance;
    worst = 0.0;
    for (integer c = 0; c <= limit; c = c + 1) begin
      distance = dtc_delay(c) - dtc_delay(0) - (dtc_delay(limit) - dtc_delay(0)) * c / limit;
      if (distance < 0.0) distance = -distance;
      if (distance > worst) worst = distance;
    end
    return worst;
  endfunction

  // smallest step between neighbouring codes up to the limit
  function real smallest_step(input integer limit);
    real smallest;
    smallest = dtc_delay(1) - dtc_delay(0);
    for (integer c = 1; c < limit; c = c + 1)
      if (dtc_delay(c + 1) - dtc_delay(c) < smallest) smallest = dtc_delay(c + 1) - dtc_delay(c);
    return smallest;
  endfunction

  // reference path and sense flop
  always @(posedge reference) begin : reference_path
    real delay;
    real shift;
    delay = dtc_delay(dtc);
    refd_time = $realtime + delay;
    refd_new = 1'b1;
    shift = sense_offset + (real'(trim) - 16.0) * trim_step;
    if (delay + shift > 1500.0 || delay + shift < 0.0) late_samples = late_samples + 1;
    else begin
      #(delay + shift);
      early = sense_stuck >= 0 ? sense_stuck[0] : div;
    end
  end

  // divider retiming
  always @(posedge div) begin
    remaining = remaining + 8.0 + modsel;
    edge_pending = 1'b0;
  end

  // phase detector and pump, charge in coulomb
  real charge = 0.0;

  task pair(input real divider_time, input real reference_time);
    real current;
    current = DETECTOR_GAIN * (50.0 + 25.0 * icp) * 1.0e-6;
    phase_error = reference_time - divider_time;
    if (!error_seen || phase_error < error_min) error_min = phase_error;
    if (!error_seen || phase_error > error_max) error_max = phase_error;
    error_seen = 1'b1;
    charge = charge + current * (divider_time - reference_time + pump_offset) * 1.0e-12;
  endtask

  task reference_edge(input real when);
    if (down) begin
      pair(down_time, when);
      down = 1'b0;
    end else if (!up) begin
      up = 1'b1;
      up_time = when;
    end
  endtask

  task divider_edge(input real when);
    if (up) begin
      pair(when, up_time);
      up = 1'b0;
    end else if (!down) begin
      down = 1'b1;
      down_time = when;
    end
  endtask

  // time grid
  // while preset holds the filter the oscillator runs at a fixed frequency, so the grid takes
  // double steps there; they stay on the same lattice off the reference edges, and a divider
  // period stays above one double step up to 16 GHz
  initial begin : grid
    real now;
    real step_now;
    real vtune_start;
    real f_start;
    real f_end;
    real advance;
    real a;
    real b;
    real when;
    real next1;
    real next2;
    real next3;
    #(GRID_OFFSET);
    forever begin
      now = $realtime;
      step_now = preset === 1'b1 || enable === 1'b0 ? 2.0 * STEP : STEP;
      charge = 0.0;

      // edges of the last step, in time order
      if (preset || !enable) begin
        refd_new = 1'b0;
        div_new = 1'b0;
        up = 1'b0;
        down = 1'b0;
      end else begin
        if (refd_new && refd_time <= now && div_new && div_time <= now) begin
          if (refd_time <= div_time) begin
            reference_edge(refd_time);
            divider_edge(div_time);
          end else begin
            divider_edge(div_time);
            reference_edge(refd_time);
          end
          refd_new = 1'b0;
          div_new = 1'b0;
        end else if (refd_new && refd_time <= now) begin
          reference_edge(refd_time);
          refd_new = 1'b0;
        end else if (div_new && div_time <= now) begin
          divider_edge(div_time);
          div_new = 1'b0;
        end
      end

      // filter
      if (preset) begin
        v1 = vmid;
        v2 = vmid;
        v3 = vmid;
        vtune_start = vmid;
      end else begin
        v1 = v1 + charge / c1_scaled;
        vtune_start = v3;
        next1 = m00 * v1 + m01 * v2 + m02 * v3;
        next2 = m10 * v1 + m11 * v2 + m12 * v3;
        next3 = m20 * v1 + m21 * v2 + m22 * v3;
        v1 = next1 < 0.0 ? 0.0 : (next1 > vdd ? vdd : next1);
        v2 = next2 < 0.0 ? 0.0 : (next2 > vdd ? vdd : next2);
        v3 = next3 < 0.0 ? 0.0 : (next3 > vdd ? vdd : next3);
      end

      // drift and the slow second input
      if (drift < drift_goal) drift = drift + drift_rate * step_now > drift_goal ? drift_goal
                                                                              : drift + drift_rate * step_now;
      else if (drift > drift_goal) drift = drift - drift_rate * step_now < drift_goal ? drift_goal
                                                                                   : drift - drift_rate * step_now;
      if (enable !== 1'b1) slow_shift = 0.0;
      else if (track === 1'b1 && table_loaded && slow_tau > 0.0) begin
        slow_shift = slow_shift + (v3 - vmid) * relative_gain(band) * step_now / slow_tau;
        if (slow_shift > slow_range) slow_shift = slow_range;
        if (slow_shift < -slow_range) slow_shift = -slow_range;
      end

      // oscillator and divider
      if (!enable || !table_loaded) begin
        running = 1'b0;
        edge_pending = 1'b0;
      end else begin
        if (!running) begin
          running = 1'b1;
          remaining = 8.0 + modsel;
        end
        f_start = frequency(band, vtune_start) * 1.0e-3;
        f_end = frequency(band, v3) * 1.0e-3;
        advance = (f_start + f_end) / 2.0 * step_now;
        if (!edge_pending && remaining <= advance && f_start + f_end > 0.0) begin
          // f is linear over the step, so the phase is quadratic in time
          a = (f_end - f_start) / (2.0 * step_now);
          b = f_start;
          if (a > -1.0e-12 && a < 1.0e-12) when = remaining / b;
          else when = (-b + $sqrt(b * b + 4.0 * a * remaining)) / (2.0 * a);
          if (when < 0.0) when = 0.0;
          if (when > step_now) when = step_now;
          if (div_new) double_edges = double_edges + 1;
          div_time = now + when;
          div_new = 1'b1;
          edge_pending = 1'b1;
          div <= #(when) 1'b1;
          div <= #(when + DIV_HIGH / ((f_start + f_end) / 2.0)) 1'b0;
        end
        remaining = remaining - advance;
      end

      #(step_now);
    end
  end

endmodule
