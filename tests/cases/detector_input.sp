* made-up detector for the extraction of its ref_d input stage
.subckt lz_pfd vdd vss ref_d div preset up
Nri1 refn ref_d vdd vdd pmos_rvt l=20n nfin=1 $ input inverter
Nri2 refn ref_d vss vss nmos_rvt l=20n nfin=1 $ input inverter
Nrd1 vdd refn vdd vdd pmos_rvt l=20n nfin=4 $ dummy gate on refn
Nri3 refb refn vdd vdd pmos_rvt l=20n nfin=2
Nri4 refb refn vss vss nmos_rvt l=20n nfin=2
Nua1 ua1 refb vdd vdd pmos_rvt l=20n nfin=1 $ beyond refb, left out
Ndi1 divn div vdd vdd pmos_rvt l=20n nfin=1 $ div side, left out
Cw_refn refn vss {0.15f*cap_scale}
Cw_refb refb vss {0.15f*cap_scale}
Cw_ua1 ua1 vss {0.15f*cap_scale}
.ends lz_pfd
