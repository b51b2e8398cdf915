* lz_mmd: multi-modulus divider, 8 + modsel from three tspc 2/3 cells

* rising-edge tspc flop, y = not d at the edge
.subckt lz_mmd_ffr1 vdd vss clk d y fin_n=1 fin_p=1
Np1 s1 clk vdd vdd pmos_rvt l=20n nfin={fin_p}
Np2 a d s1 vdd pmos_rvt l=20n nfin={fin_p}
Nn1 a d vss vss nmos_rvt l=20n nfin={fin_n}
Np3 b clk vdd vdd pmos_rvt l=20n nfin={fin_p}
Nn2 b a m2 vss nmos_rvt l=20n nfin={fin_n}
Nn3 m2 clk vss vss nmos_rvt l=20n nfin={fin_n}
Np4 y b vdd vdd pmos_rvt l=20n nfin={fin_p}
Nn4 y clk m3 vss nmos_rvt l=20n nfin={fin_n}
Nn5 m3 b vss vss nmos_rvt l=20n nfin={fin_n}
Cw_s1 s1 vss {0.15f*cap_scale}
Cw_a a vss {0.15f*cap_scale}
Cw_b b vss {0.15f*cap_scale}
Cw_m2 m2 vss {0.15f*cap_scale}
Cw_m3 m3 vss {0.15f*cap_scale}
.ends

* rising-edge tspc flop, y = nand(d1, d2) at the edge
.subckt lz_mmd_ffr2 vdd vss clk d1 d2 y fin_n=2 fin_p=2
Np1 s1 clk vdd vdd pmos_rvt l=20n nfin={fin_p}
Np2 a d1 s1 vdd pmos_rvt l=20n nfin={fin_p}
Np3 a d2 s1 vdd pmos_rvt l=20n nfin={fin_p}
Nn1 a d1 m1 vss nmos_rvt l=20n nfin={fin_n}
Nn2 m1 d2 vss vss nmos_rvt l=20n nfin={fin_n}
Np4 b clk vdd vdd pmos_rvt l=20n nfin={fin_p}
Nn3 b a m2 vss nmos_rvt l=20n nfin={fin_n}
Nn4 m2 clk vss vss nmos_rvt l=20n nfin={fin_n}
Np5 y b vdd vdd pmos_rvt l=20n nfin={fin_p}
Nn5 y clk m3 vss nmos_rvt l=20n nfin={fin_n}
Nn6 m3 b vss vss nmos_rvt l=20n nfin={fin_n}
Cw_s1 s1 vss {0.15f*cap_scale}
Cw_a a vss {0.15f*cap_scale}
Cw_m1 m1 vss {0.15f*cap_scale}
Cw_b b vss {0.15f*cap_scale}
Cw_m2 m2 vss {0.15f*cap_scale}
Cw_m3 m3 vss {0.15f*cap_scale}
.ends

* rising-edge tspc flop, y = nand(d1, d2, d3) at the edge
.subckt lz_mmd_ffr3 vdd vss clk d1 d2 d3 y fin_n=1 fin_p=1
Np1 s1 clk vdd vdd pmos_rvt l=20n nfin={fin_p}
Np2 a d1 s1 vdd pmos_rvt l=20n nfin={fin_p}
Np3 a d2 s1 vdd pmos_rvt l=20n nfin={fin_p}
Np4 a d3 s1 vdd pmos_rvt l=20n nfin={fin_p}
Nn1 a d1 m1 vss nmos_rvt l=20n nfin={fin_n}
Nn2 m1 d2 m0 vss nmos_rvt l=20n nfin={fin_n}
Nn3 m0 d3 vss vss nmos_rvt l=20n nfin={fin_n}
Np5 b clk vdd vdd pmos_rvt l=20n nfin={fin_p}
Nn4 b a m2 vss nmos_rvt l=20n nfin={fin_n}
Nn5 m2 clk vss vss nmos_rvt l=20n nfin={fin_n}
Np6 y b vdd vdd pmos_rvt l=20n nfin={fin_p}
Nn6 y clk m3 vss nmos_rvt l=20n nfin={fin_n}
Nn7 m3 b vss vss nmos_rvt l=20n nfin={fin_n}
Cw_s1 s1 vss {0.15f*cap_scale}
Cw_a a vss {0.15f*cap_scale}
Cw_m0 m0 vss {0.15f*cap_scale}
Cw_m1 m1 vss {0.15f*cap_scale}
Cw_b b vss {0.15f*cap_scale}
Cw_m2 m2 vss {0.15f*cap_scale}
Cw_m3 m3 vss {0.15f*cap_scale}
.ends

* falling-edge tspc flop, y = not d at the edge
.subckt lz_mmd_ffn1 vdd vss clk d y fin_n=1 fin_p=1
Nn1 s1 clk vss vss nmos_rvt l=20n nfin={fin_n}
Nn2 a d s1 vss nmos_rvt l=20n nfin={fin_n}
Np1 a d vdd vdd pmos_rvt l=20n nfin={fin_p}
Nn3 b clk vss vss nmos_rvt l=20n nfin={fin_n}
Np2 b a m2 vdd pmos_rvt l=20n nfin={fin_p}
Np3 m2 clk vdd vdd pmos_rvt l=20n nfin={fin_p}
Nn4 y b vss vss nmos_rvt l=20n nfin={fin_n}
Np4 y clk m3 vdd pmos_rvt l=20n nfin={fin_p}
Np5 m3 b vdd vdd pmos_rvt l=20n nfin={fin_p}
Cw_s1 s1 vss {0.15f*cap_scale}
Cw_a a vss {0.15f*cap_scale}
Cw_b b vss {0.15f*cap_scale}
Cw_m2 m2 vss {0.15f*cap_scale}
Cw_m3 m3 vss {0.15f*cap_scale}
.ends

* falling-edge tspc flop, y = nand(d1, d2, d3) at the edge
.subckt lz_mmd_ffn3 vdd vss clk d1 d2 d3 y fin_n=1 fin_p=1
Np1 a d1 vdd vdd pmos_rvt l=20n nfin={fin_p}
Np2 a d2 vdd vdd pmos_rvt l=20n nfin={fin_p}
Np3 a d3 vdd vdd pmos_rvt l=20n nfin={fin_p}
Nn1 a d1 m1 vss nmos_rvt l=20n nfin={fin_n}
Nn2 m1 d2 m0 vss nmos_rvt l=20n nfin={fin_n}
Nn3 m0 d3 s1 vss nmos_rvt l=20n nfin={fin_n}
Nn4 s1 clk vss vss nmos_rvt l=20n nfin={fin_n}
Nn5 b clk vss vss nmos_rvt l=20n nfin={fin_n}
Np4 b a m2 vdd pmos_rvt l=20n nfin={fin_p}
Np5 m2 clk vdd vdd pmos_rvt l=20n nfin={fin_p}
Nn6 y b vss vss nmos_rvt l=20n nfin={fin_n}
Np6 y clk m3 vdd pmos_rvt l=20n nfin={fin_p}
Np7 m3 b vdd vdd pmos_rvt l=20n nfin={fin_p}
Cw_s1 s1 vss {0.15f*cap_scale}
Cw_a a vss {0.15f*cap_scale}
Cw_m0 m0 vss {0.15f*cap_scale}
Cw_m1 m1 vss {0.15f*cap_scale}
Cw_b b vss {0.15f*cap_scale}
Cw_m2 m2 vss {0.15f*cap_scale}
Cw_m3 m3 vss {0.15f*cap_scale}
.ends

.subckt lz_mmd_inv vdd vss a y fin_n=1 fin_p=1
Nn1 y a vss vss nmos_rvt l=20n nfin={fin_n}
Np1 y a vdd vdd pmos_rvt l=20n nfin={fin_p}
.ends

.subckt lz_mmd vdd vss clk modsel0 modsel1 modsel2 div

* cell 0 at the clk rate
X0a vdd vss clk q1b0 q2b0 q1b0 lz_mmd_ffr2 fin_n=2 fin_p=2
X0b vdd vss clk q1_0 s0 q2b0 lz_mmd_ffr2 fin_n=2 fin_p=2
X0i vdd vss q1b0 q1_0 lz_mmd_inv fin_n=2 fin_p=3

* cell 1
X1a vdd vss q1_0 q1b1 q2b1 q1b1 lz_mmd_ffr2 fin_n=1 fin_p=1
X1b vdd vss q1_0 q1_1 p1 mo2 q2b1 lz_mmd_ffr3 fin_n=1 fin_p=1
X1i vdd vss q1b1 q1_1 lz_mmd_inv fin_n=1 fin_p=2

* cell 2, its output is div
X2a vdd vss q1_1 q1b2 q2b2 q1b2 lz_mmd_ffr2 fin_n=1 fin_p=1
X2b vdd vss q1_1 div p2 q2b2 lz_mmd_ffr2 fin_n=1 fin_p=1
X2i vdd vss q1b2 div lz_mmd_inv fin_n=2 fin_p=3

* end of cycle
Xm2 vdd vss q1_1 q1b2 mo2 lz_mmd_ffn1 fin_n=1 fin_p=1
Xs0 vdd vss q1_0 p0 mo2 q1_1 s0b lz_mmd_ffn3 fin_n=1 fin_p=1
Xsi vdd vss s0b s0 lz_mmd_inv fin_n=1 fin_p=1

* modsel retimed by div
Xc0 vdd vss div modsel0 p0b lz_mmd_ffr1 fin_n=1 fin_p=1
Xc1 vdd vss div modsel1 p1b lz_mmd_ffr1 fin_n=1 fin_p=1
Xc2 vdd vss div modsel2 p2b lz_mmd_ffr1 fin_n=1 fin_p=1
Xp0 vdd vss p0b p0 lz_mmd_inv fin_n=1 fin_p=1
Xp1 vdd vss p1b p1 lz_mmd_inv fin_n=1 fin_p=1
Xp2 vdd vss p2b p2 lz_mmd_inv fin_n=1 fin_p=1

Cw_q1b0 q1b0 vss {0.15f*cap_scale}
Cw_q2b0 q2b0 vss {0.15f*cap_scale}
Cw_q1_0 q1_0 vss {0.15f*cap_scale}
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
