.subckt lz_dtc vdd vss in d0 d1 d2 d3 d4 d5 d6 d7 d8 out wire=1

* fine bits, one loaded node each
X1 vdd vss in c1 d1 lz_dtc_stage cs=0.545f nsw=2 drive=4 wire={wire} $ d1, two steps, double drive so that the d0 switch junction is worth one step
Ns0 c1 d0 f0 vss nmos_rvt l=20n nfin=1 $ d0, one step, minimum switch
C0 f0 vss {0.213f*cap_scale} $ trimmed with the switch junction to one step
X2 vdd vss c1 c2 d2 lz_dtc_stage cs=0.485f nsw=2 wire={wire} $ d2, four steps, two fins keep up with the node
X3 vdd vss c2 c3 d3 lz_dtc_stage cs=1.48f nsw=2 wire={wire} $ d3, eight steps
X4 vdd vss c3 c4 d4 lz_dtc_stage cs=3.295f nsw=3 wire={wire} $ d4, sixteen steps
X5 vdd vss c4 c5 d5 lz_dtc_stage cs=6.57f nsw=5 wire={wire} $ d5, 32 steps, trimmed below half a segment

* fixed load on the fine nodes
* a fine node with little capacitance rises faster than its switch can follow,
* so each carries 3 fF to keep its weight in step with the segments over corners
Cl_c1 c1 vss {3f*cap_scale}
Cl_c2 c2 vss {3f*cap_scale}
Cl_c3 c3 vss {3f*cap_scale}
Cl_c4 c4 vss {3f*cap_scale}
Cl_c5 c5 vss {3f*cap_scale}

* coarse bits, 64 steps a segment
X6 vdd vss c5 c6 d6 lz_dtc_stage cs=13.5f nsw=8 wire={wire} $ d6, 64 steps of about 0.6 ps at ff_cold
X7 vdd vss c6 c7 d7 lz_dtc_stage cs=13.5f nsw=8 wire={wire} $ d7
X8 vdd vss c7 c8 d7 lz_dtc_stage cs=13.5f nsw=8 wire={wire} $ d7
X9 vdd vss c8 c9 d8 lz_dtc_stage cs=13.5f nsw=8 wire={wire} $ d8
X10 vdd vss c9 c10 d8 lz_dtc_stage cs=13.5f nsw=8 wire={wire} $ d8
X11 vdd vss c10 c11 d8 lz_dtc_stage cs=13.5f nsw=8 wire={wire} $ d8
X12 vdd vss c11 c12 d8 lz_dtc_stage cs=13.5f nsw=8 wire={wire} $ d8

* output buffer
Nn1 b c12 vss vss nmos_rvt l=20n nfin=2 $ same as the first inverter of a stage
Np1 b c12 vdd vdd pmos_rvt l=20n nfin=2 $ same as the first inverter of a stage
Nn2 out b vss vss nmos_rvt l=20n nfin=3 $ sharp edge into the pfd
Np2 out b vdd vdd pmos_rvt l=20n nfin=3 $ sharp edge into the pfd

Cw_f0 f0 vss {0.15f*wire*cap_scale}
Cw_b b vss {0.15f*wire*cap_scale}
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
