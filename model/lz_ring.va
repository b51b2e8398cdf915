`include "disciplines.vams"
`include "constants.vams"

module lz_ring(vtune, m0, m1, m2, divb, freq, theta);
  input vtune, m0, m1, m2;
  output divb, freq;
  inout theta;
  electrical vtune, m0, m1, m2, divb, freq, theta;

  // oscillator f = f0 + k1 x + k2 x^2 + k3 x^3 with x = vtune - v0
  parameter real f0 = 5.1e9 from (0:inf);
  parameter real v0 = 0.35;
  parameter real k1 = 2e9;
  parameter real k2 = 0;
  parameter real k3 = 0;
  parameter real fmin = 1e9 from (0:inf);

  // output swing, edge sharpness and divided phase at time 0
  parameter real fref = 500e6 from (0:inf);
  parameter real vhigh = 0.7 from (0:inf);
  parameter real level = 1 from (0:inf);
  parameter real sharp = 60 from (0:inf);
  parameter real phase0 = 0;

  real x, f, ratio, psi;

  analog begin
    x = V(vtune) - v0;
    f = max(fmin, f0 + x*(k1 + x*(k2 + x*k3)));
    ratio = 8 + (V(m0) + 2*V(m1) + 4*V(m2))/level;

    // divided phase against the reference frame, so that its state stays small
    I(theta) <+ ddt(V(theta)) - (f/ratio - fref);
    psi = V(theta) + fref*$abstime + phase0;

    // inverted, as lz_mmd's last cell drives its output inverter
    V(divb) <+ 0.5*vhigh*(1 - tanh(sharp*sin(2*`M_PI*psi)));
    V(freq) <+ f*1e-9;
  end
endmodule
