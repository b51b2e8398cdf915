.subckt lz_core vdd vss ref clk_out band0 band1 band2 band3 band4 band5
+ modsel0 modsel1 modsel2 dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8
+ icp0 icp1 preset enable div early trim0 trim1 trim2 trim3 trim4 track wire=1

xbias vdd vss enable nbias vmid lz_bias
xdtc vdd vss ref dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8 ref_d lz_dtc wire={wire}
xpfd vdd vss ref_d div preset up upb dn dnb early trim0 trim1 trim2 trim3 trim4 lz_pfd
xcp vdd vss nbias up upb dn dnb icp0 icp1 vctrl lz_cp
xlf vdd vss vctrl vtune preset vmid lz_lf
xtrack vdd vss vctrl vmid nbias track enable vslow lz_track
xvco vdd vss vtune vslow band0 band1 band2 band3 band4 band5 enable ring lz_vco wire={wire}
xmmd vdd vss ring modsel0 modsel1 modsel2 div lz_mmd
xout vdd vss ring clk_out lz_outbuf

* wire load of the nets between blocks
Cw_ref_d ref_d vss {0.15f*wire*cap_scale}
Cw_ring ring vss {0.15f*wire*cap_scale}
Cw_up up vss {0.15f*cap_scale}
Cw_upb upb vss {0.15f*cap_scale}
Cw_dn dn vss {0.15f*cap_scale}
Cw_dnb dnb vss {0.15f*cap_scale}
Cw_vctrl vctrl vss {0.15f*cap_scale}
Cw_vtune vtune vss {0.15f*cap_scale}
Cw_nbias nbias vss {0.15f*cap_scale}
Cw_vmid vmid vss {0.15f*cap_scale}
Cw_vslow vslow vss {0.15f*cap_scale}
.ends lz_core
