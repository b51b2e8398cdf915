lz_dtc code sequence at the loop's timing
* needs header.spice, cells.spice, kit_cells.spice, detector_input.spice, codes.spice and params.spice in the run folder
.include header.spice
.include cells.spice
.include kit_cells.spice
.include detector_input.spice
.include params.spice

* supplies, the logic drivers on their own
Vdtc vdtc 0 {vdd}
Vbench vbench 0 {vdd}
Vlogic vlogic 0 {vdd}

* reference, 500 MHz at 50 % duty with 20 ps edges through 50 ohm and two kit inverters
Vref ref_src 0 pulse(0 {vdd} {first_edge} 20p 20p 980p 2n)
Rref ref_src ref_in 50
Xref1 0 vlogic ref_in ref_b INVx2_ASAP7_75t_R
Xref2 0 vlogic ref_b in INVx4_ASAP7_75t_R
Cw_ref_in ref_in 0 {0.15f*cap_scale}
Cw_ref_b ref_b 0 {0.15f*cap_scale}
Cw_in in 0 {0.15f*cap_scale}

* code bits from the logic through kit inverters; codes.spice holds one source a bit,
* set 20 to 30 ps after the falling edge of in as lz_ctrl sets them
.include codes.spice
Xcode0 0 vlogic code0 d0 INVx1_ASAP7_75t_R
Xcode1 0 vlogic code1 d1 INVx1_ASAP7_75t_R
Xcode2 0 vlogic code2 d2 INVx1_ASAP7_75t_R
Xcode3 0 vlogic code3 d3 INVx1_ASAP7_75t_R
Xcode4 0 vlogic code4 d4 INVx1_ASAP7_75t_R
Xcode5 0 vlogic code5 d5 INVx1_ASAP7_75t_R
Xcode6 0 vlogic code6 d6 INVx1_ASAP7_75t_R
Xcode7 0 vlogic code7 d7 INVx1_ASAP7_75t_R
Xcode8 0 vlogic code8 d8 INVx1_ASAP7_75t_R
Cw_d0 d0 0 {0.15f*cap_scale}
Cw_d1 d1 0 {0.15f*cap_scale}
Cw_d2 d2 0 {0.15f*cap_scale}
Cw_d3 d3 0 {0.15f*cap_scale}
Cw_d4 d4 0 {0.15f*cap_scale}
Cw_d5 d5 0 {0.15f*cap_scale}
Cw_d6 d6 0 {0.15f*cap_scale}
Cw_d7 d7 0 {0.15f*cap_scale}
Cw_d8 d8 0 {0.15f*cap_scale}

* delay line into the ref_d input stage of lz_pfd
Xdtc vdtc 0 in d0 d1 d2 d3 d4 d5 d6 d7 d8 out lz_dtc wire={wire}
Cw_out out 0 {0.15f*wire*cap_scale}
Xload vbench 0 out lz_pfd_input

* step guard
* a step of a few ps or more can end in NaN in the device models when a stage
* or a latch switches inside it, and ngspice cannot recover from that. While a
* rising edge travels the line (in high, out low), a falling edge travels it
* (in low, out high) or a code bit waits in the latch (d and e apart), the two
* dummy nodes carry a sine whose truncation error holds the step to a few ps;
* in the idle phases they rest at 0 and the step grows to max_step. Nothing in
* the circuit draws current from them.
.func rising() {v(in)*(vdd-v(out))/(vdd*vdd)}
.func falling() {min(1, ((vdd-v(in))*v(out) + (v(d0)*(vdd-v(xdtc.e0))+(vdd-v(d0))*v(xdtc.e0)) + (v(d1)*(vdd-v(xdtc.e1))+(vdd-v(d1))*v(xdtc.e1)) + (v(d2)*(vdd-v(xdtc.e2))+(vdd-v(d2))*v(xdtc.e2)) + (v(d3)*(vdd-v(xdtc.e3))+(vdd-v(d3))*v(xdtc.e3)) + (v(d4)*(vdd-v(xdtc.e4))+(vdd-v(d4))*v(xdtc.e4)) + (v(d5)*(vdd-v(xdtc.e5))+(vdd-v(d5))*v(xdtc.e5)) + (v(d6)*(vdd-v(xdtc.e6))+(vdd-v(d6))*v(xdtc.e6)) + (v(d7)*(vdd-v(xdtc.e7))+(vdd-v(d7))*v(xdtc.e7)) + (v(d8)*(vdd-v(xdtc.e8))+(vdd-v(d8))*v(xdtc.e8)))/(vdd*vdd))}
Bguard_s guard_s 0 v=rising()*sin(2*pi*{guard_rise}*time)+falling()*sin(2*pi*{guard}*time)
Bguard_c guard_c 0 v=rising()*cos(2*pi*{guard_rise}*time)+falling()*cos(2*pi*{guard}*time)
Cguard_s guard_s 0 1f
Cguard_c guard_c 0 1f

* 1 nS from every node to ground lets the operating point converge, where gmin
* stepping otherwise reaches NaN in the device models for some corners and seeds
.options reltol={reltol} chgtol={chgtol} method=trap rshunt=1e9
.tran 1p {stop} 0 {max_step}
.control
run
wrdata dtc.data v(in) v(out) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(xdtc.g) v(xdtc.e0) v(xdtc.e1) v(xdtc.e2) v(xdtc.e3) v(xdtc.e4) v(xdtc.e5) v(xdtc.e6) v(xdtc.e7) v(xdtc.e8) v(xdtc.c1) v(xdtc.c2) v(xdtc.c3) v(xdtc.c4) v(xdtc.c5) v(xdtc.c6) v(xdtc.c7) v(xdtc.c8) v(xdtc.c9) v(xdtc.c10) v(xdtc.c11) v(xdtc.c12) i(vdtc)
echo run_done = 1
.endc
.end
