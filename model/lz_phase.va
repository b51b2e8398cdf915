`include "disciplines.vams"
`include "constants.vams"

module lz_phase(vtune, m0, m1, m2, d0, d1, d2, d3, d4, d5, d6, d7, d8, b0, b1, b2, b3, b4, b5,
                t0, t1, t2, t3, t4, en, cp, div, refd, sclk, freq);
  input vtune, m0, m1, m2, d0, d1, d2, d3, d4, d5, d6, d7, d8, b0, b1, b2, b3, b4, b5;
  input t0, t1, t2, t3, t4, en;
  inout cp;
  output div, refd, sclk, freq;
  electrical vtune, m0, m1, m2, d0, d1, d2, d3, d4, d5, d6, d7, d8, b0, b1, b2, b3, b4, b5;
  electrical t0, t1, t2, t3, t4, en, cp, div, refd, sclk, freq;
  electrical theta;

  // oscillator f = f0 + k1 x + k2 x^2 + k3 x^3 with x = vtune - v0
  parameter real f0 = 5.1e9 from (0:inf);
  parameter real v0 = 0.35;
  parameter real k1 = 0.6e9;
  parameter real k2 = 0;
  parameter real k3 = 0;
  parameter real fmin = 1e9 from (0:inf);

  // Band bank. The period at v0 is bank_period + s + bank_curve s^2, with s the sum of the steps
  // of the bits set. The cubic above belongs to band0, and every band scales it by the ratio of
  // the bank periods.
  parameter integer band0 = 32 from [0:63];
  parameter real bank_period = 1.052632e-10 from (0:inf);
  parameter real bank_step0 = 6.265664e-12 from [0:inf);
  parameter real bank_step1 = 1.253133e-11 from [0:inf);
  parameter real bank_step2 = 2.506266e-11 from [0:inf);
  parameter real bank_step3 = 5.012531e-11 from [0:inf);
  parameter real bank_step4 = 1.002506e-10 from [0:inf);
  parameter real bank_step5 = 2.005013e-10 from [0:inf);
  parameter real bank_curve = 0;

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
  // offset of each coarse segment (code/64) and weight error of each fine bit, from mismatch runs
  parameter real dtc_seg0 = 0;
  parameter real dtc_seg1 = 0;
  parameter real dtc_seg2 = 0;
  parameter real dtc_seg3 = 0;
  parameter real dtc_seg4 = 0;
  parameter real dtc_seg5 = 0;
  parameter real dtc_seg6 = 0;
  parameter real dtc_seg7 = 0;
  parameter real dtc_bit0 = 0;
  parameter real dtc_bit1 = 0;
  parameter real dtc_bit2 = 0;
  parameter real dtc_bit3 = 0;
  parameter real dtc_bit4 = 0;
  parameter real dtc_bit5 = 0;

  // phase detector and pump
  parameter real i_up = 100e-6;
  parameter real i_dn = 100e-6;
  parameter real reset_up = 20e-12 from (0:inf);
  parameter real reset_dn = 20e-12 from (0:inf);
  parameter real pd_gain = 1 from (0:inf);

  // Sense flop clock, ref_d moved so that the flop decides at sense_offset of divider lead at
  // trim code 16. trim_step is the measured shift per code.
  parameter real sense_offset = 0;
  parameter real trim_step = 0.5e-12;

  parameter real vhigh = 1.0 from (0:inf);
  parameter real sharp = 40 from (0:inf);
  parameter real dmin = 10e-15 from (0:inf);
  parameter real dmax = 50e-12 from (0:inf);

  real x, f, ratio, rate, running, code, u, delay, psi, rho, wrap, since_ref, since_div;
  real lag, up, dn, gap, half, extra, bank, bank_ref, period, period_ref, trim, shift;
  real sigma, since_sense;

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
    bank = V(b0)*bank_step0 + V(b1)*bank_step1 + V(b2)*bank_step2 + V(b3)*bank_step3
           + V(b4)*bank_step4 + V(b5)*bank_step5;
    bank_ref = (band0 % 2)*bank_step0 + ((band0/2) % 2)*bank_step1 + ((band0/4) % 2)*bank_step2
               + ((band0/8) % 2)*bank_step3 + ((band0/16) % 2)*bank_step4 + ((band0/32) % 2)*bank_step5;
    period = bank_period + bank*(1 + bank_curve*bank);
    period_ref = bank_period + bank_ref*(1 + bank_curve*bank_ref);
    f = max(fmin, f0 + x*(k1 + x*(k2 + x*k3)))*period_ref/period;
    ratio = 8 + V(m0) + 2*V(m1) + 4*V(m2);
    rate = f/ratio;

    code = V(d0) + 2*V(d1) + 4*V(d2) + 8*V(d3) + 16*V(d4) + 32*V(d5) + 64*V(d6)
           + 128*V(d7) + 256*V(d8);
    u = code/511;
    delay = dtc_offset + dtc_step*code + dtc_bow*u*(1 - u) + dtc_skew*u*(1 - u)*(2*u - 1)
            + dtc_bit0*V(d0) + dtc_bit1*V(d1) + dtc_bit2*V(d2) + dtc_bit3*V(d3) + dtc_bit4*V(d4)
            + dtc_bit5*V(d5)
            + (1 - V(d8))*((1 - V(d7))*((1 - V(d6))*dtc_seg0 + V(d6)*dtc_seg1)
                           + V(d7)*((1 - V(d6))*dtc_seg2 + V(d6)*dtc_seg3))
            + V(d8)*((1 - V(d7))*((1 - V(d6))*dtc_seg4 + V(d6)*dtc_seg5)
                     + V(d7)*((1 - V(d6))*dtc_seg6 + V(d6)*dtc_seg7));

    // divided phase against the reference frame
    running = ($abstime >= tstart) ? 1 : 0;
    I(theta) <+ ddt(V(theta)) - running*(rate - fref);
    psi = V(theta) + fref*($abstime - tstart - div_delay) + phase0;
    rho = fref*($abstime - tstart - delay);

    // a larger trim code delays the sense clock, so early is high more often
    trim = V(t0) + 2*V(t1) + 4*V(t2) + 8*V(t3) + 16*V(t4);
    shift = (trim - 16)*trim_step - sense_offset;
    sigma = rho - fref*shift;

    V(div) <+ 0.5*vhigh*(1 + tanh(sharp*sin(2*`M_PI*psi)));
    V(refd) <+ 0.5*vhigh*(1 + tanh(sharp*sin(2*`M_PI*rho)));
    V(sclk) <+ 0.5*vhigh*(1 + tanh(sharp*sin(2*`M_PI*sigma)));
    V(freq) <+ f*1e-9;

    // Tri-state detector from the time since each rising edge, so that the pump charge does not
    // depend on where the time steps fall. An edge with its partner less than half a period
    // before it completes the pair, and both pulses end a reset delay after it. The leading
    // pulse is stretched by (pd_gain - 1) times the error, because the transistor detector's
    // width difference grows faster than the error itself.
    since_ref = fraction(rho)/fref;
    since_div = fraction(psi)/rate;
    since_sense = fraction(sigma)/fref;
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
    // copies of div, ref_d and the sense clock fall within dmin of their exact times.
    gap = min(until(since_ref, 1/fref, 1/fref), until(since_div, 1/rate, 1/rate));
    gap = min(gap, until(since_sense, 1/fref, 1/fref));
    gap = min(gap, min(until(since_ref, reset_up, 1), until(since_ref, reset_dn + extra, 1)));
    gap = min(gap, min(until(since_div, reset_up + extra, 1), until(since_div, reset_dn, 1)));
    $bound_step(min(dmax, max(dmin, 0.5*gap)));
  end
endmodule
