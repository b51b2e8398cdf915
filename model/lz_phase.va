`include "disciplines.vams"
`include "constants.vams"

`define push(value) begin if ((value) < first) begin second = first; first = (value); end else if ((value) < second) second = (value); end

module lz_phase(vtune, m0, m1, m2, d0, d1, d2, d3, d4, d5, d6, d7, d8, b0, b1, b2, b3, b4, b5,
                t0, t1, t2, t3, t4, en, cp, div, refd, sclk, freq, vslow, tdrift, sdrift);
  input vtune, m0, m1, m2, d0, d1, d2, d3, d4, d5, d6, d7, d8, b0, b1, b2, b3, b4, b5;
  input t0, t1, t2, t3, t4, en, vslow, tdrift, sdrift;
  inout cp;
  output div, refd, sclk, freq;
  electrical vtune, m0, m1, m2, d0, d1, d2, d3, d4, d5, d6, d7, d8, b0, b1, b2, b3, b4, b5;
  electrical t0, t1, t2, t3, t4, en, cp, div, refd, sclk, freq, vslow, tdrift, sdrift;
  electrical theta;

  // oscillator f = f0 + k1 x + k2 x^2 + k3 x^3 with x = vtune - v0
  parameter real f0 = 5.1e9 from (0:inf);
  parameter real v0 = 0.35;
  parameter real k1 = 0.6e9;
  parameter real k2 = 0;
  parameter real k3 = 0;
  parameter real fmin = 1e9 from (0:inf);

  // Band table. Every band but band0 runs between its own frequencies at the window ends along
  // the shape of the cubic, band0 runs on the cubic itself.
  parameter integer band0 = 32 from [0:63];
  parameter real window_low = 0.2;
  parameter real window_high = 0.5;
  parameter real f_low0 = 8.9971e+09 from (0:inf), f_high0 = 1.0003e+10 from (0:inf);
  parameter real f_low1 = 8.8239e+09 from (0:inf), f_high1 = 9.8104e+09 from (0:inf);
  parameter real f_low2 = 8.6540e+09 from (0:inf), f_high2 = 9.6215e+09 from (0:inf);
  parameter real f_low3 = 8.4874e+09 from (0:inf), f_high3 = 9.4363e+09 from (0:inf);
  parameter real f_low4 = 8.3240e+09 from (0:inf), f_high4 = 9.2546e+09 from (0:inf);
  parameter real f_low5 = 8.1637e+09 from (0:inf), f_high5 = 9.0765e+09 from (0:inf);
  parameter real f_low6 = 8.0066e+09 from (0:inf), f_high6 = 8.9017e+09 from (0:inf);
  parameter real f_low7 = 7.8524e+09 from (0:inf), f_high7 = 8.7303e+09 from (0:inf);
  parameter real f_low8 = 7.7013e+09 from (0:inf), f_high8 = 8.5623e+09 from (0:inf);
  parameter real f_low9 = 7.5530e+09 from (0:inf), f_high9 = 8.3974e+09 from (0:inf);
  parameter real f_low10 = 7.4076e+09 from (0:inf), f_high10 = 8.2358e+09 from (0:inf);
  parameter real f_low11 = 7.2650e+09 from (0:inf), f_high11 = 8.0772e+09 from (0:inf);
  parameter real f_low12 = 7.1251e+09 from (0:inf), f_high12 = 7.9217e+09 from (0:inf);
  parameter real f_low13 = 6.9880e+09 from (0:inf), f_high13 = 7.7692e+09 from (0:inf);
  parameter real f_low14 = 6.8534e+09 from (0:inf), f_high14 = 7.6197e+09 from (0:inf);
  parameter real f_low15 = 6.7215e+09 from (0:inf), f_high15 = 7.4730e+09 from (0:inf);
  parameter real f_low16 = 6.5921e+09 from (0:inf), f_high16 = 7.3291e+09 from (0:inf);
  parameter real f_low17 = 6.4652e+09 from (0:inf), f_high17 = 7.1880e+09 from (0:inf);
  parameter real f_low18 = 6.3407e+09 from (0:inf), f_high18 = 7.0496e+09 from (0:inf);
  parameter real f_low19 = 6.2187e+09 from (0:inf), f_high19 = 6.9139e+09 from (0:inf);
  parameter real f_low20 = 6.0989e+09 from (0:inf), f_high20 = 6.7808e+09 from (0:inf);
  parameter real f_low21 = 5.9815e+09 from (0:inf), f_high21 = 6.6503e+09 from (0:inf);
  parameter real f_low22 = 5.8664e+09 from (0:inf), f_high22 = 6.5222e+09 from (0:inf);
  parameter real f_low23 = 5.7534e+09 from (0:inf), f_high23 = 6.3967e+09 from (0:inf);
  parameter real f_low24 = 5.6427e+09 from (0:inf), f_high24 = 6.2735e+09 from (0:inf);
  parameter real f_low25 = 5.5341e+09 from (0:inf), f_high25 = 6.1528e+09 from (0:inf);
  parameter real f_low26 = 5.4275e+09 from (0:inf), f_high26 = 6.0343e+09 from (0:inf);
  parameter real f_low27 = 5.3230e+09 from (0:inf), f_high27 = 5.9181e+09 from (0:inf);
  parameter real f_low28 = 5.2206e+09 from (0:inf), f_high28 = 5.8042e+09 from (0:inf);
  parameter real f_low29 = 5.1200e+09 from (0:inf), f_high29 = 5.6925e+09 from (0:inf);
  parameter real f_low30 = 5.0215e+09 from (0:inf), f_high30 = 5.5829e+09 from (0:inf);
  parameter real f_low31 = 4.9248e+09 from (0:inf), f_high31 = 5.4754e+09 from (0:inf);
  parameter real f_low32 = 4.8300e+09 from (0:inf), f_high32 = 5.3700e+09 from (0:inf);
  parameter real f_low33 = 4.7370e+09 from (0:inf), f_high33 = 5.2666e+09 from (0:inf);
  parameter real f_low34 = 4.6458e+09 from (0:inf), f_high34 = 5.1652e+09 from (0:inf);
  parameter real f_low35 = 4.5564e+09 from (0:inf), f_high35 = 5.0658e+09 from (0:inf);
  parameter real f_low36 = 4.4687e+09 from (0:inf), f_high36 = 4.9683e+09 from (0:inf);
  parameter real f_low37 = 4.3826e+09 from (0:inf), f_high37 = 4.8726e+09 from (0:inf);
  parameter real f_low38 = 4.2983e+09 from (0:inf), f_high38 = 4.7788e+09 from (0:inf);
  parameter real f_low39 = 4.2155e+09 from (0:inf), f_high39 = 4.6868e+09 from (0:inf);
  parameter real f_low40 = 4.1344e+09 from (0:inf), f_high40 = 4.5966e+09 from (0:inf);
  parameter real f_low41 = 4.0548e+09 from (0:inf), f_high41 = 4.5081e+09 from (0:inf);
  parameter real f_low42 = 3.9767e+09 from (0:inf), f_high42 = 4.4213e+09 from (0:inf);
  parameter real f_low43 = 3.9002e+09 from (0:inf), f_high43 = 4.3362e+09 from (0:inf);
  parameter real f_low44 = 3.8251e+09 from (0:inf), f_high44 = 4.2527e+09 from (0:inf);
  parameter real f_low45 = 3.7514e+09 from (0:inf), f_high45 = 4.1708e+09 from (0:inf);
  parameter real f_low46 = 3.6792e+09 from (0:inf), f_high46 = 4.0906e+09 from (0:inf);
  parameter real f_low47 = 3.6084e+09 from (0:inf), f_high47 = 4.0118e+09 from (0:inf);
  parameter real f_low48 = 3.5389e+09 from (0:inf), f_high48 = 3.9346e+09 from (0:inf);
  parameter real f_low49 = 3.4708e+09 from (0:inf), f_high49 = 3.8588e+09 from (0:inf);
  parameter real f_low50 = 3.4040e+09 from (0:inf), f_high50 = 3.7845e+09 from (0:inf);
  parameter real f_low51 = 3.3384e+09 from (0:inf), f_high51 = 3.7117e+09 from (0:inf);
  parameter real f_low52 = 3.2742e+09 from (0:inf), f_high52 = 3.6402e+09 from (0:inf);
  parameter real f_low53 = 3.2111e+09 from (0:inf), f_high53 = 3.5701e+09 from (0:inf);
  parameter real f_low54 = 3.1493e+09 from (0:inf), f_high54 = 3.5014e+09 from (0:inf);
  parameter real f_low55 = 3.0887e+09 from (0:inf), f_high55 = 3.4340e+09 from (0:inf);
  parameter real f_low56 = 3.0292e+09 from (0:inf), f_high56 = 3.3679e+09 from (0:inf);
  parameter real f_low57 = 2.9709e+09 from (0:inf), f_high57 = 3.3031e+09 from (0:inf);
  parameter real f_low58 = 2.9137e+09 from (0:inf), f_high58 = 3.2395e+09 from (0:inf);
  parameter real f_low59 = 2.8576e+09 from (0:inf), f_high59 = 3.1771e+09 from (0:inf);
  parameter real f_low60 = 2.8026e+09 from (0:inf), f_high60 = 3.1159e+09 from (0:inf);
  parameter real f_low61 = 2.7487e+09 from (0:inf), f_high61 = 3.0560e+09 from (0:inf);
  parameter real f_low62 = 2.6957e+09 from (0:inf), f_high62 = 2.9971e+09 from (0:inf);
  parameter real f_low63 = 2.6438e+09 from (0:inf), f_high63 = 2.9394e+09 from (0:inf);

  // Slow input and drift. fs_nom0 to fs_nom2 are the frequency at vtune = vmid with vslow at
  // slow_mid - slow_half, slow_mid and slow_mid + slow_half, and the other sets the same at -40 and
  // 125 C and at the supply 5 % low and high. tdrift from -1 to 1 moves from the cold set through
  // the nominal one to the hot set, sdrift likewise from the low to the high supply. The quadratic
  // through each set, less fs_nom1, is added to every band; vslow is held at the set's ends.
  parameter real slow_mid = 0.35;
  parameter real slow_half = 0.25 from (0:inf);
  parameter real fs_nom0 = 0, fs_nom1 = 0, fs_nom2 = 0;
  parameter real fs_cold0 = 0, fs_cold1 = 0, fs_cold2 = 0;
  parameter real fs_hot0 = 0, fs_hot1 = 0, fs_hot2 = 0;
  parameter real fs_low0 = 0, fs_low1 = 0, fs_low2 = 0;
  parameter real fs_high0 = 0, fs_high1 = 0, fs_high2 = 0;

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

  // Phase detector and pump at the bottom, middle and top of the control window (det_v0 to
  // det_v2), interpolated with vtune because the pump's balance moves with vctrl.
  parameter real det_v0 = 0.2;
  parameter real det_v1 = 0.35;
  parameter real det_v2 = 0.5;
  parameter real i_up0 = 100e-6, i_up1 = 100e-6, i_up2 = 100e-6;
  parameter real i_dn0 = 100e-6, i_dn1 = 100e-6, i_dn2 = 100e-6;
  parameter real reset_up0 = 20e-12 from (0:inf), reset_up1 = 20e-12 from (0:inf), reset_up2 = 20e-12 from (0:inf);
  parameter real reset_dn0 = 20e-12 from (0:inf), reset_dn1 = 20e-12 from (0:inf), reset_dn2 = 20e-12 from (0:inf);
  parameter real pd_gain0 = 1 from (0:inf), pd_gain1 = 1 from (0:inf), pd_gain2 = 1 from (0:inf);

  // Sense flop clock, ref_d moved so that the flop decides at sense_offset of divider lead at
  // trim code 16, interpolated like the detector. trim_step is the measured shift per code.
  parameter real sense_offset0 = 0, sense_offset1 = 0, sense_offset2 = 0;
  parameter real trim_step = 0.5e-12;

  parameter real vhigh = 1.0 from (0:inf);
  parameter real sharp = 40 from (0:inf);
  parameter real dmin = 50e-15 from (0:inf);
  parameter real dmax = 200e-12 from (0:inf);
  parameter real pump_ramp = 1e-12 from (0:inf);

  real x, f, ratio, rate, running, code, u, delay, psi, rho, wrap, since_ref, since_div;
  real vd, l0, l1, l2, i_up, i_dn, reset_up, reset_dn, pd_gain, sense_offset;
  real lag, up, dn, half, extra, trim, shift, cubic, cubic_low, cubic_high, f_low, f_high;
  integer index;
  real sigma, since_sense, corner, fresh, first, second;
  real us, ut, usup, slow_nom, slow_temp, slow_supply;

  analog function real fraction;
    input phase;
    real phase, wrapped;
    begin
      wrapped = atan2(sin(2*`M_PI*phase), cos(2*`M_PI*phase))/(2*`M_PI);
      fraction = (wrapped < 0) ? wrapped + 1 : wrapped;
    end
  endfunction

  // quadratic through (-1, a0), (0, a1) and (1, a2)
  analog function real quad;
    input u, a0, a1, a2;
    real u, a0, a1, a2;
    begin
      quad = a1 + 0.5*u*(a2 - a0) + 0.5*u*u*(a0 + a2 - 2*a1);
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

  // pulse edge from 0 to 1 over pump_ramp
  analog function real ramp;
    input elapsed, pump_ramp;
    real elapsed, pump_ramp;
    begin
      ramp = min(max(elapsed/pump_ramp, 0), 1);
    end
  endfunction

  // time left until elapsed reaches target, or a second when it is past or within 1 fs
  analog function real ahead;
    input elapsed, target;
    real elapsed, target;
    begin
      ahead = (elapsed < target - 1e-15) ? target - elapsed : 1;
    end
  endfunction

  analog begin
    half = 0.5/fref;
    x = V(vtune) - v0;
    index = (V(b0) > 0.5) + 2*(V(b1) > 0.5) + 4*(V(b2) > 0.5) + 8*(V(b3) > 0.5) + 16*(V(b4) > 0.5)
            + 32*(V(b5) > 0.5);
    case (index)
      0: begin f_low = f_low0; f_high = f_high0; end
      1: begin f_low = f_low1; f_high = f_high1; end
      2: begin f_low = f_low2; f_high = f_high2; end
      3: begin f_low = f_low3; f_high = f_high3; end
      4: begin f_low = f_low4; f_high = f_high4; end
      5: begin f_low = f_low5; f_high = f_high5; end
      6: begin f_low = f_low6; f_high = f_high6; end
      7: begin f_low = f_low7; f_high = f_high7; end
      8: begin f_low = f_low8; f_high = f_high8; end
      9: begin f_low = f_low9; f_high = f_high9; end
      10: begin f_low = f_low10; f_high = f_high10; end
      11: begin f_low = f_low11; f_high = f_high11; end
      12: begin f_low = f_low12; f_high = f_high12; end
      13: begin f_low = f_low13; f_high = f_high13; end
      14: begin f_low = f_low14; f_high = f_high14; end
      15: begin f_low = f_low15; f_high = f_high15; end
      16: begin f_low = f_low16; f_high = f_high16; end
      17: begin f_low = f_low17; f_high = f_high17; end
      18: begin f_low = f_low18; f_high = f_high18; end
      19: begin f_low = f_low19; f_high = f_high19; end
      20: begin f_low = f_low20; f_high = f_high20; end
      21: begin f_low = f_low21; f_high = f_high21; end
      22: begin f_low = f_low22; f_high = f_high22; end
      23: begin f_low = f_low23; f_high = f_high23; end
      24: begin f_low = f_low24; f_high = f_high24; end
      25: begin f_low = f_low25; f_high = f_high25; end
      26: begin f_low = f_low26; f_high = f_high26; end
      27: begin f_low = f_low27; f_high = f_high27; end
      28: begin f_low = f_low28; f_high = f_high28; end
      29: begin f_low = f_low29; f_high = f_high29; end
      30: begin f_low = f_low30; f_high = f_high30; end
      31: begin f_low = f_low31; f_high = f_high31; end
      32: begin f_low = f_low32; f_high = f_high32; end
      33: begin f_low = f_low33; f_high = f_high33; end
      34: begin f_low = f_low34; f_high = f_high34; end
      35: begin f_low = f_low35; f_high = f_high35; end
      36: begin f_low = f_low36; f_high = f_high36; end
      37: begin f_low = f_low37; f_high = f_high37; end
      38: begin f_low = f_low38; f_high = f_high38; end
      39: begin f_low = f_low39; f_high = f_high39; end
      40: begin f_low = f_low40; f_high = f_high40; end
      41: begin f_low = f_low41; f_high = f_high41; end
      42: begin f_low = f_low42; f_high = f_high42; end
      43: begin f_low = f_low43; f_high = f_high43; end
      44: begin f_low = f_low44; f_high = f_high44; end
      45: begin f_low = f_low45; f_high = f_high45; end
      46: begin f_low = f_low46; f_high = f_high46; end
      47: begin f_low = f_low47; f_high = f_high47; end
      48: begin f_low = f_low48; f_high = f_high48; end
      49: begin f_low = f_low49; f_high = f_high49; end
      50: begin f_low = f_low50; f_high = f_high50; end
      51: begin f_low = f_low51; f_high = f_high51; end
      52: begin f_low = f_low52; f_high = f_high52; end
      53: begin f_low = f_low53; f_high = f_high53; end
      54: begin f_low = f_low54; f_high = f_high54; end
      55: begin f_low = f_low55; f_high = f_high55; end
      56: begin f_low = f_low56; f_high = f_high56; end
      57: begin f_low = f_low57; f_high = f_high57; end
      58: begin f_low = f_low58; f_high = f_high58; end
      59: begin f_low = f_low59; f_high = f_high59; end
      60: begin f_low = f_low60; f_high = f_high60; end
      61: begin f_low = f_low61; f_high = f_high61; end
      62: begin f_low = f_low62; f_high = f_high62; end
      63: begin f_low = f_low63; f_high = f_high63; end
    endcase
    cubic = f0 + x*(k1 + x*(k2 + x*k3));
    cubic_low = f0 + (window_low - v0)*(k1 + (window_low - v0)*(k2 + (window_low - v0)*k3));
    cubic_high = f0 + (window_high - v0)*(k1 + (window_high - v0)*(k2 + (window_high - v0)*k3));
    if (index != band0)
      cubic = f_low + (f_high - f_low)*(cubic - cubic_low)/(cubic_high - cubic_low);

    // slow input and drift
    us = min(max((V(vslow) - slow_mid)/slow_half, -1), 1);
    ut = min(max(V(tdrift), -1), 1);
    usup = min(max(V(sdrift), -1), 1);
    slow_nom = quad(us, fs_nom0, fs_nom1, fs_nom2);
    if (ut < 0)
      slow_temp = -ut*(quad(us, fs_cold0, fs_cold1, fs_cold2) - slow_nom);
    else
      slow_temp = ut*(quad(us, fs_hot0, fs_hot1, fs_hot2) - slow_nom);
    if (usup < 0)
      slow_supply = -usup*(quad(us, fs_low0, fs_low1, fs_low2) - slow_nom);
    else
      slow_supply = usup*(quad(us, fs_high0, fs_high1, fs_high2) - slow_nom);
    cubic = cubic + slow_nom - fs_nom1 + slow_temp + slow_supply;
    f = max(fmin, cubic);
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

    // detector at vtune, held at the end values outside the window
    vd = min(max(V(vtune), det_v0), det_v2);
    l0 = (vd - det_v1)*(vd - det_v2)/((det_v0 - det_v1)*(det_v0 - det_v2));
    l1 = (vd - det_v0)*(vd - det_v2)/((det_v1 - det_v0)*(det_v1 - det_v2));
    l2 = (vd - det_v0)*(vd - det_v1)/((det_v2 - det_v0)*(det_v2 - det_v1));
    i_up = l0*i_up0 + l1*i_up1 + l2*i_up2;
    i_dn = l0*i_dn0 + l1*i_dn1 + l2*i_dn2;
    reset_up = l0*reset_up0 + l1*reset_up1 + l2*reset_up2;
    reset_dn = l0*reset_dn0 + l1*reset_dn1 + l2*reset_dn2;
    pd_gain = l0*pd_gain0 + l1*pd_gain1 + l2*pd_gain2;
    sense_offset = l0*sense_offset0 + l1*sense_offset1 + l2*sense_offset2;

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

    // Every pulse edge is a linear ramp of pump_ramp after its time, so the current is continuous
    // and the trapezoidal rule gives the exact charge once a step lands on each corner. A pulse
    // that was not running before the edge that completes its pair starts at that edge.
    if (lag >= 0) begin
      if (lag >= half) begin
        up = ramp(since_ref, pump_ramp);
        dn = 0;
        corner = ahead(since_ref, pump_ramp);
      end else begin
        fresh = (since_ref + 1/fref - since_div < half) ? 1 : 0;
        up = ramp(since_ref, pump_ramp) - ramp(since_ref - reset_up, pump_ramp);
        dn = ramp(fresh ? since_ref : since_div, pump_ramp) - ramp(since_ref - reset_dn - extra, pump_ramp);
        corner = min(ahead(since_ref, pump_ramp), ahead(since_div, pump_ramp));
        corner = min(corner, min(ahead(since_ref, reset_up), ahead(since_ref, reset_up + pump_ramp)));
        corner = min(corner, min(ahead(since_ref, reset_dn + extra), ahead(since_ref, reset_dn + extra + pump_ramp)));
      end
    end else begin
      if (-lag >= half) begin
        up = 0;
        dn = ramp(since_div, pump_ramp);
        corner = ahead(since_div, pump_ramp);
      end else begin
        fresh = (since_div + 1/rate - since_ref < half) ? 1 : 0;
        up = ramp(fresh ? since_div : since_ref, pump_ramp) - ramp(since_div - reset_up - extra, pump_ramp);
        dn = ramp(since_div, pump_ramp) - ramp(since_div - reset_dn, pump_ramp);
        corner = min(ahead(since_div, pump_ramp), ahead(since_ref, pump_ramp));
        corner = min(corner, min(ahead(since_div, reset_dn), ahead(since_div, reset_dn + pump_ramp)));
        corner = min(corner, min(ahead(since_div, reset_up + extra), ahead(since_div, reset_up + extra + pump_ramp)));
      end
    end
    I(cp) <+ -V(en)*(i_up*up - i_dn*dn);

    // next two targets: edges of div, ref_d and the sense clock, and pump corners while it runs
    first = 1;
    second = 1;
    `push(until(since_ref, 1/fref, 1/fref))
    `push(until(since_div, 1/rate, 1/rate))
    `push(until(since_sense, 1/fref, 1/fref))
    if (V(en) > 0.5)
      `push(corner)

    // the divided phase starts to run at tstart, which no input edge marks
    if ($abstime < tstart)
      `push(tstart - $abstime)

    // The retimed modsel reaches m0 to m2 as a 1 ps ramp whole picoseconds after the step that
    // sees the div edge, and one step across it would integrate the new rate from the wrong time.
    `push(min(min(ahead(since_div, 2e-12), ahead(since_div, 3e-12)), min(ahead(since_div, 4e-12), ahead(since_div, 5e-12))))

    // A step lands dmin after the next target when the step after it is not much shorter, and
    // otherwise halves the gap. ngspice rejects a step when the bound at its end is below 0.9 of
    // the step, so a long step onto a target close to the next one would be solved twice.
    if (first + dmin <= 0.5*(second - first))
      $bound_step(min(dmax, first + dmin));
    else
      $bound_step(min(dmax, max(dmin, 0.5*first)));
  end
endmodule
