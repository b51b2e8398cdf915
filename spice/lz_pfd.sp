.subckt lz_pfd vdd vss ref_d div preset up upb dn dnb early

* input buffers, the same stages on both inputs
* div comes from lz_mmd with a 20 ps edge against 4 ps on ref_d, and a slow
* edge reaches the trip point of the next stage about 4.5 ps late. A dummy
* gate on refn delays ref by as much, and it tracks the corners because it
* is a gate load too. refb and divb then have the same edge, so the flops and
* the arbiter agree
Nri1 refn ref_d vdd vdd pmos_rvt l=20n nfin=1 $ minimum, trips near vdd/2
Nri2 refn ref_d vss vss nmos_rvt l=20n nfin=1 $ minimum, trips near vdd/2
Nrd1 vdd refn vdd vdd pmos_rvt l=20n nfin=4 $ dummy gate, with nrd2 delays ref by the slower div edge
Nrd2 vss refn vss vss nmos_rvt l=20n nfin=3 $ dummy gate, with nrd1 delays ref by the slower div edge
Nri3 refb refn vdd vdd pmos_rvt l=20n nfin=2 $ fan-out of two on the first stage
Nri4 refb refn vss vss nmos_rvt l=20n nfin=2 $ fan-out of two on the first stage
Ndi1 divn div vdd vdd pmos_rvt l=20n nfin=1 $ minimum, trips near vdd/2
Ndi2 divn div vss vss nmos_rvt l=20n nfin=1 $ minimum, trips near vdd/2
Ndi3 divb divn vdd vdd pmos_rvt l=20n nfin=2 $ fan-out of two on the first stage
Ndi4 divb divn vss vss nmos_rvt l=20n nfin=2 $ fan-out of two on the first stage

* up flop, fires on ref_d
Nua1 ua1 refb vdd vdd pmos_rvt l=20n nfin=1 $ rearms within half a period
Nua2 ua2 rst ua1 vdd pmos_rvt l=20n nfin=1 $ rearms within half a period
Nua3 uarm preset ua2 vdd pmos_rvt l=20n nfin=1 $ rearms within half a period
Nua4 uarm rst vss vss nmos_slvt l=32n nfin=1 $ length sets the reset pulse
Nua5 uarm preset vss vss nmos_rvt l=20n nfin=1 $ static
Nub1 ufire refb vdd vdd pmos_rvt l=20n nfin=3 $ fire nand, three fins for the output inverter
Nub2 ufire uarm vdd vdd pmos_lvt l=20n nfin=3 $ lvt, part of the reset loop
Nub3 ufire refb ub3 vss nmos_rvt l=20n nfin=3 $ fire nand, three fins for the output inverter
Nub4 ub3 uarm vss vss nmos_rvt l=20n nfin=3 $ fire nand, three fins for the output inverter
Nuc1 uq ufire vdd vdd pmos_rvt l=20n nfin=6 $ drives the complement and pass gate
Nuc2 uq ufire vss vss nmos_rvt l=20n nfin=6 $ drives the complement and pass gate
Nud1 upb uq vdd vdd pmos_rvt l=20n nfin=6 $ skewed against the pass gate, cancels the pump offset
Nud2 upb uq vss vss nmos_rvt l=20n nfin=2 $ skewed against the pass gate, cancels the pump offset at 50 ua
Nue1 uq vss up vdd pmos_rvt l=20n nfin=6 $ pass gate matches the complement inverter
Nue2 uq vdd up vss nmos_rvt l=20n nfin=6 $ pass gate matches the complement inverter

* down flop, fires on div
Nda1 da1 divb vdd vdd pmos_rvt l=20n nfin=1 $ rearms within half a period
Nda2 da2 rst da1 vdd pmos_rvt l=20n nfin=1 $ rearms within half a period
Nda3 darm preset da2 vdd pmos_rvt l=20n nfin=1 $ rearms within half a period
Nda4 darm rst vss vss nmos_slvt l=32n nfin=1 $ length sets the reset pulse
Nda5 darm preset vss vss nmos_rvt l=20n nfin=1 $ static
Ndb1 dfire divb vdd vdd pmos_rvt l=20n nfin=3 $ fire nand, three fins for the output inverter
Ndb2 dfire darm vdd vdd pmos_lvt l=20n nfin=3 $ lvt, part of the reset loop
Ndb3 dfire divb db3 vss nmos_rvt l=20n nfin=3 $ fire nand, three fins for the output inverter
Ndb4 db3 darm vss vss nmos_rvt l=20n nfin=3 $ fire nand, three fins for the output inverter
Ndc1 dq dfire vdd vdd pmos_rvt l=20n nfin=6 $ drives the complement and pass gate
Ndc2 dq dfire vss vss nmos_rvt l=20n nfin=6 $ drives the complement and pass gate
Ndd1 dnb dq vdd vdd pmos_rvt l=20n nfin=3 $ skewed against the pass gate, cancels the pump offset
Ndd2 dnb dq vss vss nmos_rvt l=20n nfin=6 $ skewed against the pass gate, cancels the pump offset
Nde1 dq vss dn vdd pmos_rvt l=20n nfin=6 $ pass gate matches the complement inverter
Nde2 dq vdd dn vss nmos_rvt l=20n nfin=6 $ pass gate matches the complement inverter

* reset when both have fired, a nor of the two fire nodes
Nrp1 rp1 ufire vdd vdd pmos_slvt l=20n nfin=2 $ slvt in the reset loop holds the pulse over corners
Nrp2 rst dfire rp1 vdd pmos_slvt l=20n nfin=2 $ slvt in the reset loop holds the pulse over corners
Nrn1 rst ufire vss vss nmos_slvt l=20n nfin=1 $ releases the reset
Nrn2 rst dfire vss vss nmos_slvt l=20n nfin=1 $ releases the reset

* sense, an arbiter between ref_d and div, read by a tspc flop
* the arbiter is symmetric, so it decides where the two flops fire together
Nar1 refwin refb vdd vdd pmos_rvt l=20n nfin=1 $ arbiter nand
Nar2 refwin divwin vdd vdd pmos_rvt l=20n nfin=1 $ arbiter nand
Nar3 refwin refb ar3 vss nmos_rvt l=20n nfin=1 $ arbiter nand
Nar4 ar3 divwin vss vss nmos_rvt l=20n nfin=1 $ arbiter nand
Nas1 divwin divb vdd vdd pmos_rvt l=20n nfin=1 $ arbiter nand
Nas2 divwin refwin vdd vdd pmos_rvt l=20n nfin=1 $ arbiter nand
Nas3 divwin divb as3 vss nmos_rvt l=20n nfin=1 $ arbiter nand
Nas4 as3 refwin vss vss nmos_rvt l=20n nfin=1 $ arbiter nand
Nrw1 vdd divwin vdd vdd pmos_rvt l=20n nfin=1 $ dummy gate, balances the flop input on refwin
Nrw2 vss divwin vss vss nmos_rvt l=20n nfin=1 $ dummy gate, balances the flop input on refwin

* read clock, ref_d delayed past the arbiter resolution
Ncd1 ck1 refb vdd vdd pmos_rvt l=20n nfin=1 $ delay
Ncd2 ck1 refb vss vss nmos_rvt l=20n nfin=1 $ delay
Ncd3 ck2 ck1 vdd vdd pmos_rvt l=160n nfin=1 $ long, a shorter read reads an unresolved arbiter as early
Ncd4 ck2 ck1 vss vss nmos_rvt l=160n nfin=1 $ long, a shorter read reads an unresolved arbiter as early
Ncd5 ck3 ck2 vdd vdd pmos_rvt l=160n nfin=1 $ long, a shorter read reads an unresolved arbiter as early
Ncd6 ck3 ck2 vss vss nmos_rvt l=160n nfin=1 $ long, a shorter read reads an unresolved arbiter as early
Ncd7 ck ck3 vdd vdd pmos_rvt l=20n nfin=1 $ delay
Ncd8 ck ck3 vss vss nmos_rvt l=20n nfin=1 $ delay
Ndv1 divx divb vdd vdd pmos_rvt l=20n nfin=1 $ dummy, same load on divb as the read clock on refb
Ndv2 divx divb vss vss nmos_rvt l=20n nfin=1 $ dummy, same load on divb as the read clock on refb

* tspc read flop, early takes refwin at the edge of ck
Nsf1 sf1 refwin vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nsf2 sx ck sf1 vdd pmos_rvt l=20n nfin=1 $ minimum
Nsf3 sx refwin vss vss nmos_rvt l=20n nfin=1 $ minimum
Nsf4 sy ck vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nsf5 sy sx sf5 vss nmos_rvt l=20n nfin=1 $ minimum
Nsf6 sf5 ck vss vss nmos_rvt l=20n nfin=1 $ minimum
Nsf7 sz sy vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nsf8 sz ck sf8 vss nmos_rvt l=20n nfin=1 $ minimum
Nsf9 sf8 sy vss vss nmos_rvt l=20n nfin=1 $ minimum
Nso1 early sz vdd vdd pmos_rvt l=20n nfin=2 $ drives a logic input
Nso2 early sz vss vss nmos_rvt l=20n nfin=2 $ drives a logic input

Cw_refn refn vss {0.15f*cap_scale}
Cw_refb refb vss {0.15f*cap_scale}
Cw_divn divn vss {0.15f*cap_scale}
Cw_divb divb vss {0.15f*cap_scale}
Cw_ua1 ua1 vss {0.15f*cap_scale}
Cw_ua2 ua2 vss {0.15f*cap_scale}
Cw_uarm uarm vss {0.15f*cap_scale}
Cw_ufire ufire vss {0.15f*cap_scale}
Cw_ub3 ub3 vss {0.15f*cap_scale}
Cw_uq uq vss {0.15f*cap_scale}
Cw_da1 da1 vss {0.15f*cap_scale}
Cw_da2 da2 vss {0.15f*cap_scale}
Cw_darm darm vss {0.15f*cap_scale}
Cw_dfire dfire vss {0.15f*cap_scale}
Cw_db3 db3 vss {0.15f*cap_scale}
Cw_dq dq vss {0.15f*cap_scale}
Cw_rst rst vss {0.15f*cap_scale}
Cw_rp1 rp1 vss {0.15f*cap_scale}
Cw_refwin refwin vss {0.15f*cap_scale}
Cw_divwin divwin vss {0.15f*cap_scale}
Cw_ar3 ar3 vss {0.15f*cap_scale}
Cw_as3 as3 vss {0.15f*cap_scale}
Cw_ck1 ck1 vss {0.15f*cap_scale}
Cw_ck2 ck2 vss {0.15f*cap_scale}
Cw_ck3 ck3 vss {0.15f*cap_scale}
Cw_ck ck vss {0.15f*cap_scale}
Cw_divx divx vss {0.15f*cap_scale}
Cw_sf1 sf1 vss {0.15f*cap_scale}
Cw_sx sx vss {0.15f*cap_scale}
Cw_sy sy vss {0.15f*cap_scale}
Cw_sf5 sf5 vss {0.15f*cap_scale}
Cw_sz sz vss {0.15f*cap_scale}
Cw_sf8 sf8 vss {0.15f*cap_scale}
.ends lz_pfd
