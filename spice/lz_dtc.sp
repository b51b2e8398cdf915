.subckt lz_dtc vdd vss in d0 d1 d2 d3 d4 d5 d6 d7 d8 out wire=1

* fine bank, binary, on the first loaded node
Nn1 c1 in vss vss nmos_rvt l=20n nfin=2 $ isolates the ref driver, same as every chain stage
Np1 c1 in vdd vdd pmos_rvt l=20n nfin=2 $ matched to the nmos, finfet p and n are close
Nn2 c2 c1 vss vss nmos_rvt l=20n nfin=2 $ same drive as every loaded stage
Np2 c2 c1 vdd vdd pmos_rvt l=20n nfin=2 $ same drive as every loaded stage
Ns5 c2 d5 f5 vss nmos_rvt l=20n nfin=4 $ half a segment switch for half its load
Ns4 c2 d4 f4 vss nmos_rvt l=20n nfin=2 $ quarter of a segment switch
Ns3 c2 d3 f3 vss nmos_rvt l=20n nfin=1 $ minimum, same rc as a segment
Ns2 c2 d2 f2 vss nmos_rvt l=20n nfin=1 $ minimum
Ns1 c2 d1 f1 vss nmos_rvt l=20n nfin=1 $ minimum
Ns0 c2 d0 f0 vss nmos_rvt l=20n nfin=1 $ minimum
Cf5 f5 vss {6.75f*cap_scale}
Cf4 f4 vss {3.375f*cap_scale}
Cf3 f3 vss {1.69f*cap_scale}
Cf2 f2 vss {0.84f*cap_scale}
Cf1 f1 vss {0.42f*cap_scale}
Cf0 f0 vss {0.21f*cap_scale}

* coarse segments
Xs1 vdd vss c2 c4 d6 lz_dtc_segment wire={wire}
Xs2 vdd vss c4 c6 d7 lz_dtc_segment wire={wire}
Xs3 vdd vss c6 c8 d7 lz_dtc_segment wire={wire}
Xs4 vdd vss c8 c10 d8 lz_dtc_segment wire={wire}
Xs5 vdd vss c10 c12 d8 lz_dtc_segment wire={wire}
Xs6 vdd vss c12 c14 d8 lz_dtc_segment wire={wire}
Xs7 vdd vss c14 c16 d8 lz_dtc_segment wire={wire}

* output buffer
Nn17 c17 c16 vss vss nmos_rvt l=20n nfin=2 $ same as the stage after every other loaded node
Np17 c17 c16 vdd vdd pmos_rvt l=20n nfin=2 $ same as the stage after every other loaded node
Nn18 out c17 vss vss nmos_rvt l=20n nfin=3 $ drives the pfd input with a sharp edge
Np18 out c17 vdd vdd pmos_rvt l=20n nfin=3 $ drives the pfd input with a sharp edge

* wire load
Cw_c1 c1 vss {0.15f*wire*cap_scale}
Cw_c2 c2 vss {0.15f*wire*cap_scale}
Cw_f5 f5 vss {0.15f*wire*cap_scale}
Cw_f4 f4 vss {0.15f*wire*cap_scale}
Cw_f3 f3 vss {0.15f*wire*cap_scale}
Cw_f2 f2 vss {0.15f*wire*cap_scale}
Cw_f1 f1 vss {0.15f*wire*cap_scale}
Cw_f0 f0 vss {0.15f*wire*cap_scale}
Cw_c17 c17 vss {0.15f*wire*cap_scale}
.ends lz_dtc

.subckt lz_dtc_segment vdd vss a y en wire=1
Nn1 b a vss vss nmos_rvt l=20n nfin=2 $ unloaded stage, fast fall
Np1 b a vdd vdd pmos_rvt l=20n nfin=2 $ unloaded stage
Nn2 y b vss vss nmos_rvt l=20n nfin=2 $ sets the delay per femtofarad of the segment
Np2 y b vdd vdd pmos_rvt l=20n nfin=2 $ sets the delay per femtofarad of the segment
Ns y en s vss nmos_rvt l=20n nfin=8 $ keeps switch rc well below the stage rc
Cs s vss {13.5f*cap_scale}
Cw_b b vss {0.15f*wire*cap_scale}
Cw_y y vss {0.15f*wire*cap_scale}
Cw_s s vss {0.15f*wire*cap_scale}
.ends lz_dtc_segment
