`include "disciplines.vams"
`include "constants.vams"

module lz_phase(vtune, m0, m1, m2, d0, d1, d2, d3, d4, d5, d6, d7, d8, en, cp, div, refd, freq);
  input vtune, m0, m1, m2, d0, d1, d2, d3, d4, d5, d6, d7, d8, en;
  inout cp;
  output div, refd, freq;
  electrical vtune, m0, m1, m2, d0, d1, d2, d3, d4, d5, d6, d7, d8, en, cp, div, refd, freq;
  electrical theta;

  // oscillator f = f0 + k1 x + k2 x^2 + k3 x^3 with x = vtune - v0
  parameter real f0 = 5.1e9 from (0:inf);
  parameter real v0 = 0.35;
  parameter real k1 = 0.6e9;
  parameter real k2 = 0;
  parameter real k3 = 0;
  parameter real fmin = 1e9 from (0:inf);

  // reference, start and divider
  parameter real fref = 500e6 from (0:inf);
  parameter real tstart = 0 from [0:inf);
  parameter real phase0 = 0;
  parameter real div_delay = 0;

  // delay line: offset + step*code + bow*u*(1-u) + skew*u*(1-u)*(2u-1), u = code/511
  parameter real dtc_offset = 0;
  parameter real dtc_step = 0.8e-12;
  parameter real dtc_bow = 0;
  parameter real dtc_skew = 0;

  // phase detector and pump
  parameter real i_up = 100e-6;
  parameter real i_dn = 100e-6;
  parameter real reset_up = 20e-12 from (0:inf);
  parameter real reset_dn = 20e-12 from (0:inf);
  parameter real pd_gain = 1 from (0:inf);

  parameter real vhigh = 1.0 from (0:inf);
  parameter real sharp = 40 from (0:inf);
  parameter real dmin = 10e-15 from (0:inf);
  parameter real dmax = 50e-12 from (0:inf);

  real x, f, ratio, rate, running, code, u, delay, psi, rho, wrap, since_ref, since_div;
  real lag, up, dn, gap, half, extra;

  analog function real fraction;
    input phase;
    real phase, wrapped;
    begin
      wrapped = atan2(sin(2*`M_PI*phase), cos(2*`M_PI*phase))/(2*`M_PI);
      fraction = (wrapped < 0) ? wrapped + 1 : wrapped;
    end
  endfunction

  // time left until elapsed reaches target, or a period when it is past
  analog function real until;
    input elapsed, target, period;
    real elapsed, target, period;
    begin
      until = (elapsed < target) ? target - elapsed : period;
    end
  endfunction

  analog begin
    half = 0.5/fref;
    x = V(vtune) - v0;
    f = max(fmin, f0 + x*(k1 + x*(k2 + x*k3)));
    ratio = 8 + V(m0) + 2*V(m1) + 4*V(m2);
    rate = f/ratio;

    code = V(d0) + 2*V(d1) + 4*V(d2) + 8*V(d3) + 16*V(d4) + 32*V(d5) + 64*V(d6)
           + 128*V(d7) + 256*V(d8);
    u = code/511;
    delay = dtc_offset + dtc_step*code + dtc_bow*u*(1 - u) + dtc_skew*u*(1 - u)*(2*u - 1);

    // divided phase against the reference frame
    running = ($abstime >= tstart) ? 1 : 0;
    I(theta) <+ ddt(V(theta)) - running*(rate - fref);
    psi = V(theta) + fref*($abstime - tstart - div_delay) + phase0;
    rho = fref*($abstime - tstart - delay);

    V(div) <+ 0.5*vhigh*(1 + tanh(sharp*sin(2*`M_PI*psi)));
    V(refd) <+ 0.5*vhigh*(1 + tanh(sharp*sin(2*`M_PI*rho)));
    V(freq) <+ f*1e-9;

    // Tri-state detector from the time since each rising edge, so that the pump charge does not
    // depend on where the time steps fall. An edge with its partner less than half a period
    // before it completes the pair, and both pulses end a reset delay after it. The leading
    // pulse is stretched by (pd_gain - 1) times the error, because the transistor detector's
    // width difference grows faster than the error itself.
    since_ref = fraction(rho)/fref;
    since_div = fraction(psi)/rate;
    lag = since_div - since_ref;
    extra = (abs(lag) < half) ? (pd_gain - 1)*abs(lag) : 0;
    if (lag >= 0) begin
      up = (lag >= half || since_ref < reset_up) ? 1 : 0;
      dn = (lag < half && since_ref < reset_dn + extra) ? 1 : 0;
    end else begin
      up = (-lag < half && since_div < reset_up + extra) ? 1 : 0;
      dn = (-lag >= half || since_div < reset_dn) ? 1 : 0;
    end
    I(cp) <+ -V(en)*(i_up*up - i_dn*dn);

    // Steps halve towards every edge and every pulse end, so the pump edges and the digital
    // copies of div and ref_d fall within dmin of their exact times.
    gap = min(until(since_ref, 1/fref, 1/fref), until(since_div, 1/rate, 1/rate));
    gap = min(gap, min(until(since_ref, reset_up, 1), until(since_ref, reset_dn + extra, 1)));
    gap = min(gap, min(until(since_div, reset_up + extra, 1), until(since_div, reset_dn, 1)));
    $bound_step(min(dmax, max(dmin, 0.5*gap)));
  end
endmodule
