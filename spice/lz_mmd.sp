* the clocked device of every first stage sits next to node a. a data edge in
* the hold phase would otherwise share charge onto a and discharge b through a
* half-open gate (wrong ratios at 4 ghz, ff_hot_low)

* rising-edge tspc flop, y = not d at the edge
.subckt lz_mmd_ffr1 vdd vss clk d y
Np1 s1 d vdd vdd pmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Np2 a clk s1 vdd pmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Nn1 a d vss vss nmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Np3 b clk vdd vdd pmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Nn2 b a m2 vss nmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Nn3 m2 clk vss vss nmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Np4 y b vdd vdd pmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Nn4 y clk m3 vss nmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Nn5 m3 b vss vss nmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Cw_s1 s1 vss {0.15f*cap_scale}
Cw_a a vss {0.15f*cap_scale}
Cw_b b vss {0.15f*cap_scale}
Cw_m2 m2 vss {0.15f*cap_scale}
Cw_m3 m3 vss {0.15f*cap_scale}
.ends

* rising-edge tspc flop, y = nand(d1, d2) at the edge
.subckt lz_mmd_ffr2 vdd vss clk d1 d2 y fin_n=2 fin_p=2
Np1 s1 d1 vdd vdd pmos_rvt l=20n nfin={fin_p} $ set by the instance
Np2 s1 d2 vdd vdd pmos_rvt l=20n nfin={fin_p} $ set by the instance
Np3 a clk s1 vdd pmos_rvt l=20n nfin={fin_p} $ set by the instance
Nn1 a d1 m1 vss nmos_rvt l=20n nfin={fin_n} $ set by the instance
Nn2 m1 d2 vss vss nmos_rvt l=20n nfin={fin_n} $ set by the instance
Np4 b clk vdd vdd pmos_rvt l=20n nfin={fin_p} $ set by the instance
Nn3 b a m2 vss nmos_rvt l=20n nfin={fin_n} $ set by the instance
Nn4 m2 clk vss vss nmos_rvt l=20n nfin={fin_n} $ set by the instance
Np5 y b vdd vdd pmos_rvt l=20n nfin={fin_p} $ set by the instance
Nn5 y clk m3 vss nmos_rvt l=20n nfin={fin_n} $ set by the instance
Nn6 m3 b vss vss nmos_rvt l=20n nfin={fin_n} $ set by the instance
Cw_s1 s1 vss {0.15f*cap_scale}
Cw_a a vss {0.15f*cap_scale}
Cw_m1 m1 vss {0.15f*cap_scale}
Cw_b b vss {0.15f*cap_scale}
Cw_m2 m2 vss {0.15f*cap_scale}
Cw_m3 m3 vss {0.15f*cap_scale}
.ends

* rising-edge tspc flop, y = nand(d1, d2, d3) at the edge
.subckt lz_mmd_ffr3 vdd vss clk d1 d2 d3 y
Np1 s1 d1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Np2 s1 d2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Np3 s1 d3 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Np4 a clk s1 vdd pmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Nn1 a d1 m1 vss nmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Nn2 m1 d2 m0 vss nmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Nn3 m0 d3 vss vss nmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Np5 b clk vdd vdd pmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Nn4 b a m2 vss nmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Nn5 m2 clk vss vss nmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Np6 y b vdd vdd pmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Nn6 y clk m3 vss nmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Nn7 m3 b vss vss nmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Cw_s1 s1 vss {0.15f*cap_scale}
Cw_a a vss {0.15f*cap_scale}
Cw_m0 m0 vss {0.15f*cap_scale}
Cw_m1 m1 vss {0.15f*cap_scale}
Cw_b b vss {0.15f*cap_scale}
Cw_m2 m2 vss {0.15f*cap_scale}
Cw_m3 m3 vss {0.15f*cap_scale}
.ends

* falling-edge tspc flop, y = not d at the edge
.subckt lz_mmd_ffn1 vdd vss clk d y
Nn1 s1 d vss vss nmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Nn2 a clk s1 vss nmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Np1 a d vdd vdd pmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Nn3 b clk vss vss nmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Np2 b a m2 vdd pmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Np3 m2 clk vdd vdd pmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Nn4 y b vss vss nmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Np4 y clk m3 vdd pmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Np5 m3 b vdd vdd pmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Cw_s1 s1 vss {0.15f*cap_scale}
Cw_a a vss {0.15f*cap_scale}
Cw_b b vss {0.15f*cap_scale}
Cw_m2 m2 vss {0.15f*cap_scale}
Cw_m3 m3 vss {0.15f*cap_scale}
.ends

* falling-edge tspc flop, y = nand(d1, d2, d3) at the edge
.subckt lz_mmd_ffn3 vdd vss clk d1 d2 d3 y
Np1 a d1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Np2 a d2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Np3 a d3 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Nn1 a clk s1 vss nmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Nn2 s1 d1 m1 vss nmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Nn3 m1 d2 m0 vss nmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Nn4 m0 d3 vss vss nmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Nn5 b clk vss vss nmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Np4 b a m2 vdd pmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Np5 m2 clk vdd vdd pmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Nn6 y b vss vss nmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Np6 y clk m3 vdd pmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Np7 m3 b vdd vdd pmos_rvt l=20n nfin=1 $ minimum, clocked at clk/2 or slower
Cw_s1 s1 vss {0.15f*cap_scale}
Cw_a a vss {0.15f*cap_scale}
Cw_m0 m0 vss {0.15f*cap_scale}
Cw_m1 m1 vss {0.15f*cap_scale}
Cw_b b vss {0.15f*cap_scale}
Cw_m2 m2 vss {0.15f*cap_scale}
Cw_m3 m3 vss {0.15f*cap_scale}
.ends

.subckt lz_mmd_inv vdd vss a y fin_n=1 fin_p=1
Nn1 y a vss vss nmos_rvt l=20n nfin={fin_n} $ set by the instance
Np1 y a vdd vdd pmos_rvt l=20n nfin={fin_p} $ set by the instance
.ends

* cell 0, the only part that the ring drives. the vco benches load the ring
* with it alone, so it stays a subcircuit of its own
.subckt lz_mmd_input vdd vss clk s0 q1_0
X0a vdd vss clk q1b0 q2b0 q1b0 lz_mmd_ffr2 fin_n=2 fin_p=2 $ 8.32 ghz at ss_hot with the inverter in the loop
X0b vdd vss clk q1_0 s0 q2b0 lz_mmd_ffr2 fin_n=2 fin_p=2 $ same loop as x0a
X0i vdd vss q1b0 q1_0 lz_mmd_inv fin_n=2 fin_p=3 $ rising edge clocks cell 1, about 14 fins of load
Cw_q1b0 q1b0 vss {0.15f*cap_scale}
Cw_q2b0 q2b0 vss {0.15f*cap_scale}
Cw_q1_0 q1_0 vss {0.15f*cap_scale}
.ends

.subckt lz_mmd vdd vss clk modsel0 modsel1 modsel2 div

* cell 0 at the clk rate
X0 vdd vss clk s0 q1_0 lz_mmd_input

* cell 1
X1a vdd vss q1_0 q1b1 q2b1 q1b1 lz_mmd_ffr2 fin_n=1 fin_p=1 $ minimum at clk/2
X1b vdd vss q1_0 q1_1 p1 mo2 q2b1 lz_mmd_ffr3
X1i vdd vss q1b1 q1_1 lz_mmd_inv fin_n=1 fin_p=2 $ rising edge clocks cell 2

* cell 2, its output is div
X2a vdd vss q1_1 q1b2 q2b2 q1b2 lz_mmd_ffr2 fin_n=1 fin_p=1 $ minimum at clk/4
X2b vdd vss q1_1 div p2 q2b2 lz_mmd_ffr2 fin_n=1 fin_p=1 $ minimum at clk/4
X2i vdd vss q1b2 div lz_mmd_inv fin_n=2 fin_p=3 $ pfd, logic input and the retiming clocks

* end of cycle
* s0 is taken on the falling edge of q1_0, so it only moves while q1_0 is low
* and x0b ignores it
Xm2 vdd vss q1_1 q1b2 mo2 lz_mmd_ffn1
Xs0 vdd vss q1_0 p0 mo2 q1_1 s0b lz_mmd_ffn3
Xsi vdd vss s0b s0 lz_mmd_inv fin_n=1 fin_p=1 $ minimum, one gate of load

* modsel retimed by div
Xc0 vdd vss div modsel0 p0b lz_mmd_ffr1
Xc1 vdd vss div modsel1 p1b lz_mmd_ffr1
Xc2 vdd vss div modsel2 p2b lz_mmd_ffr1
Xp0 vdd vss p0b p0 lz_mmd_inv fin_n=1 fin_p=1 $ minimum, one gate of load
Xp1 vdd vss p1b p1 lz_mmd_inv fin_n=1 fin_p=1 $ minimum, one gate of load
Xp2 vdd vss p2b p2 lz_mmd_inv fin_n=1 fin_p=1 $ minimum, one gate of load

Cw_q1b1 q1b1 vss {0.15f*cap_scale}
Cw_q2b1 q2b1 vss {0.15f*cap_scale}
Cw_q1_1 q1_1 vss {0.15f*cap_scale}
Cw_q1b2 q1b2 vss {0.15f*cap_scale}
Cw_q2b2 q2b2 vss {0.15f*cap_scale}
Cw_mo2 mo2 vss {0.15f*cap_scale}
Cw_s0b s0b vss {0.15f*cap_scale}
Cw_s0 s0 vss {0.15f*cap_scale}
Cw_p0b p0b vss {0.15f*cap_scale}
Cw_p1b p1b vss {0.15f*cap_scale}
Cw_p2b p2b vss {0.15f*cap_scale}
Cw_p0 p0 vss {0.15f*cap_scale}
Cw_p1 p1 vss {0.15f*cap_scale}
Cw_p2 p2 vss {0.15f*cap_scale}
.ends
