.subckt lz_outbuf vdd vss in out

Nn1 mid in vss vss nmos_rvt l=20n nfin=6 $ light load on the ring output
Np1 mid in vdd vdd pmos_rvt l=20n nfin=6 $ equal to the nmos, finfet p and n drive alike
Nn2 out mid vss vss nmos_rvt l=20n nfin=24 $ fan-out of four, about 15 ps edges into 200 ff
Np2 out mid vdd vdd pmos_rvt l=20n nfin=24 $ equal to the nmos for a centred duty cycle

Cw_mid mid vss {0.15f*cap_scale}
.ends lz_outbuf
