.subckt lz_outbuf vdd vss in out

Nn1 a in vss vss nmos_rvt l=20n nfin=12 $ light load on the ring output
Np1 a in vdd vdd pmos_rvt l=20n nfin=18 $ threshold above vdd/2 to offset the ring output, which is high 52 % of the time
Nn2 b a vss vss nmos_rvt l=20n nfin=64 $ taper of four
Np2 b a vdd vdd pmos_rvt l=20n nfin=64 $ taper of four
Nn3 out b vss vss nmos_rvt l=20n nfin=256 $ about 15 ua a fin at ss_hot, 25 ps edges into 240 ff
Np3 out b vdd vdd pmos_rvt l=20n nfin=288 $ wider than the nmos, the pmos is the weaker at ss_hot

Cw_a a vss {0.15f*cap_scale}
Cw_b b vss {0.15f*cap_scale}
.ends lz_outbuf
