.subckt lz_outbuf vdd vss in out

Nn1 mid in vss vss nmos_rvt l=20n nfin=16 $ fan-out of two from the ring output inverter
Np1 mid in vdd vdd pmos_rvt l=20n nfin=16 $ equal to the nmos, finfet p and n drive alike
Nn2 out mid vss vss nmos_rvt l=20n nfin=64 $ fan-out of four, edges near 20 ps into 200 ff at ss_hot
Np2 out mid vdd vdd pmos_rvt l=20n nfin=64 $ equal to the nmos for a centred duty cycle

Cw_mid mid vss {0.15f*cap_scale}
.ends lz_outbuf
