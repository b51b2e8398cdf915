.subckt lz_lf vdd vss vctrl vtune preset vmid r2=3.1k c2=47p c1=1.55p r3=3.1k c3=0.39p

* filter
C1 vctrl vss {c1*cap_scale}
R2 vctrl n2 {r2*res_scale}
C2 n2 vss {c2*cap_scale}
R3 vctrl vtune {r3*res_scale}
C3 vtune vss {c3*cap_scale}

* preset to vmid
* the gates sit half a supply away from both terminals, so lvt keeps the on
* resistance low while the off devices still see a negative gate drive
Np0 presetb preset vdd vdd pmos_rvt l=20n nfin=4 $ drives 48 fins of gate
Nn0 presetb preset vss vss nmos_rvt l=20n nfin=4 $ drives 48 fins of gate
Nn1 n2 preset vmid vss nmos_lvt l=20n nfin=20 $ wide, c2 (47 pf) is the largest node to preset
Np1 n2 presetb vmid vdd pmos_lvt l=20n nfin=20 $ wide, c2 (47 pf) is the largest node to preset
Nn2 vctrl preset vmid vss nmos_lvt l=20n nfin=3 $ 1 pf, and low off leakage
Np2 vctrl presetb vmid vdd pmos_lvt l=20n nfin=3 $ 1 pf, and low off leakage
Nn3 vtune preset vmid vss nmos_lvt l=20n nfin=1 $ small c3
Np3 vtune presetb vmid vdd pmos_lvt l=20n nfin=1 $ small c3

Cw_n2 n2 vss {0.15f*cap_scale}
Cw_presetb presetb vss {0.15f*cap_scale}
.ends lz_lf
