.subckt lz_dtc vdd vss in d0 d1 d2 d3 d4 d5 d6 d7 d8 out wire=1

* code latch
* the code may change while an edge is still in the chain, and a load switched
* onto a high node pulls it low and makes a false edge, so each bit passes only
* while in and out are both low, when every chain node is low
Ng1 g in vss vss nmos_rvt l=20n nfin=2 $ closes the latch ahead of the rising edge at c1
Ng2 g out vss vss nmos_rvt l=20n nfin=1 $ not timing critical, in is already high
Ng3 gp in vdd vdd pmos_rvt l=20n nfin=1 $ opening has hundreds of ps to spare
Ng4 g out gp vdd pmos_rvt l=20n nfin=1 $ out falls last, so it sits next to the output
Ng5 gb g vss vss nmos_rvt l=20n nfin=2 $ drives the pmos side of nine pass gates
Ng6 gb g vdd vdd pmos_rvt l=20n nfin=2 $ drives the pmos side of nine pass gates
X20 vdd vss d0 g gb e0 lz_dtc_latch drive=1 wire={wire} $ one switch fin to drive
X21 vdd vss d1 g gb e1 lz_dtc_latch drive=1 wire={wire} $ two switch fins
X22 vdd vss d2 g gb e2 lz_dtc_latch drive=1 wire={wire} $ two switch fins
X23 vdd vss d3 g gb e3 lz_dtc_latch drive=1 wire={wire} $ two switch fins
X24 vdd vss d4 g gb e4 lz_dtc_latch drive=1 wire={wire} $ three switch fins
X25 vdd vss d5 g gb e5 lz_dtc_latch drive=1 wire={wire} $ five switch fins
X26 vdd vss d6 g gb e6 lz_dtc_latch drive=1 wire={wire} $ eight switch fins
X27 vdd vss d7 g gb e7 lz_dtc_latch drive=2 wire={wire} $ sixteen switch fins, double drive
X28 vdd vss d8 g gb e8 lz_dtc_latch drive=2 wire={wire} $ 32 switch fins, double drive

* fine bits, one loaded node each
X1 vdd vss in c1 e1 lz_dtc_stage cs=0.545f nsw=2 drive=4 wire={wire} $ d1, two steps, double drive so that the d0 switch junction is worth one step
Ns0 c1 e0 f0 vss nmos_rvt l=20n nfin=1 $ d0, one step, minimum switch
C0 f0 vss {0.213f*cap_scale} $ trimmed with the switch junction to one step
X2 vdd vss c1 c2 e2 lz_dtc_stage cs=0.485f nsw=2 wire={wire} $ d2, four steps, two fins keep up with the node
X3 vdd vss c2 c3 e3 lz_dtc_stage cs=1.48f nsw=2 wire={wire} $ d3, eight steps
X4 vdd vss c3 c4 e4 lz_dtc_stage cs=3.295f nsw=3 wire={wire} $ d4, sixteen steps
X5 vdd vss c4 c5 e5 lz_dtc_stage cs=6.57f nsw=5 wire={wire} $ d5, 32 steps, trimmed below half a segment

* fixed load on the fine nodes
* a fine node with little capacitance rises faster than its switch can follow,
* so each carries 3 fF to keep its weight in step with the segments over corners
Cl_c1 c1 vss {3f*cap_scale}
Cl_c2 c2 vss {3f*cap_scale}
Cl_c3 c3 vss {3f*cap_scale}
Cl_c4 c4 vss {3f*cap_scale}
Cl_c5 c5 vss {3f*cap_scale}

* coarse bits, 64 steps a segment
X6 vdd vss c5 c6 e6 lz_dtc_stage cs=13.5f nsw=8 wire={wire} $ d6, 64 steps of about 0.6 ps at ff_cold
X7 vdd vss c6 c7 e7 lz_dtc_stage cs=13.5f nsw=8 wire={wire} $ d7
X8 vdd vss c7 c8 e7 lz_dtc_stage cs=13.5f nsw=8 wire={wire} $ d7
X9 vdd vss c8 c9 e8 lz_dtc_stage cs=13.5f nsw=8 wire={wire} $ d8
X10 vdd vss c9 c10 e8 lz_dtc_stage cs=13.5f nsw=8 wire={wire} $ d8
X11 vdd vss c10 c11 e8 lz_dtc_stage cs=13.5f nsw=8 wire={wire} $ d8
X12 vdd vss c11 c12 e8 lz_dtc_stage cs=13.5f nsw=8 wire={wire} $ d8

* output buffer
Nn1 b c12 vss vss nmos_rvt l=20n nfin=2 $ same as the first inverter of a stage
Np1 b c12 vdd vdd pmos_rvt l=20n nfin=2 $ same as the first inverter of a stage
Nn2 out b vss vss nmos_rvt l=20n nfin=3 $ sharp edge into the pfd
Np2 out b vdd vdd pmos_rvt l=20n nfin=3 $ sharp edge into the pfd

Cw_f0 f0 vss {0.15f*wire*cap_scale}
Cw_b b vss {0.15f*wire*cap_scale}
Cw_g g vss {0.15f*wire*cap_scale}
Cw_gp gp vss {0.15f*wire*cap_scale}
Cw_gb gb vss {0.15f*wire*cap_scale}
.ends lz_dtc

.subckt lz_dtc_stage vdd vss a y en cs=1f nsw=1 drive=2 wire=1
Nn1 b a vss vss nmos_rvt l=20n nfin=2 $ unloaded, isolates the stage before
Np1 b a vdd vdd pmos_rvt l=20n nfin=2 $ unloaded, isolates the stage before
Nn2 y b vss vss nmos_rvt l=20n nfin={drive} $ sets the delay per femtofarad
Np2 y b vdd vdd pmos_rvt l=20n nfin={drive} $ sets the delay per femtofarad
Ns y en s vss nmos_rvt l=20n nfin={nsw} $ set by the instance with cs
Cs s vss {cs*cap_scale}
Cw_b b vss {0.15f*wire*cap_scale}
Cw_y y vss {0.15f*wire*cap_scale}
Cw_s s vss {0.15f*wire*cap_scale}
.ends lz_dtc_stage

.subckt lz_dtc_latch vdd vss d g gb e drive=1 wire=1
Nt1 x g d vss nmos_rvt l=20n nfin=1 $ minimum, the code is steady long before the latch opens
Nt2 x gb d vdd pmos_rvt l=20n nfin=1 $ minimum, the code is steady long before the latch opens
Ni1 xb x vss vss nmos_rvt l=20n nfin=1 $ minimum, drives one inverter
Ni2 xb x vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives one inverter
No1 e xb vss vss nmos_rvt l=20n nfin={drive} $ settles the switch gates within the idle window
No2 e xb vdd vdd pmos_rvt l=20n nfin={drive} $ settles the switch gates within the idle window
Nf1 x gb e vss nmos_rvt l=20n nfin=1 $ minimum, holds x while closed
Nf2 x g e vdd pmos_rvt l=20n nfin=1 $ minimum, holds x while closed
Cw_x x vss {0.15f*wire*cap_scale}
Cw_xb xb vss {0.15f*wire*cap_scale}
Cw_e e vss {0.15f*wire*cap_scale}
.ends lz_dtc_latch
