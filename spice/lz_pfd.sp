.subckt lz_pfd vdd vss ref_d div preset up upb dn dnb early trim0 trim1 trim2 trim3 trim4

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

* sense trim
* ref and div each reach the arbiter through two inverters, and the first
* output of each carries nmos varactors whose source and drain sit on a bit
* node. A bit node at vss lets a channel form while that output falls, so
* the gate charge delays the edge. A trim bit set turns its varactor on the
* ref side and off on the div side, so a larger code delays ref against div
* and moves the decision towards div lagging. At code 16 each side has 32
* fins on, counting a fixed pair on the div side, so the two sides match
Nrt1 reft1 refb vdd vdd pmos_rvt l=20n nfin=2 $ with nrt2 the gate load on refb of the nand and read clock it replaces
Nrt2 reft1 refb vss vss nmos_slvt l=20n nfin=2 $ slvt, its overdrive halves the threshold mismatch per trim step against rvt
Nrt3 reft reft1 vdd vdd pmos_slvt l=20n nfin=2 $ slvt for the same reason, and restores the edge so the arbiter input is alike at every code
Nrt4 reft reft1 vss vss nmos_rvt l=20n nfin=2 $ the falling edge is not timed, two fins as the pull-up
Nrv0 tv0 reft1 tv0 vss nmos_rvt l=20n nfin=2 $ lsb, two fins give about 0.27 ps a side at tt
Nrv1 tv1 reft1 tv1 vss nmos_rvt l=20n nfin=4 $ binary weight
Nrv2 tv2 reft1 tv2 vss nmos_rvt l=20n nfin=8 $ binary weight
Nrv3 tv3 reft1 tv3 vss nmos_rvt l=20n nfin=16 $ binary weight
Nrv4 tv4 reft1 tv4 vss nmos_rvt l=20n nfin=32 $ msb, binary weight
Nrvx vdd reft1 vdd vss nmos_rvt l=20n nfin=2 $ always off, matches the fixed pair on the div side
Ndt1 divt1 divb vdd vdd pmos_rvt l=20n nfin=2 $ copy of the ref side
Ndt2 divt1 divb vss vss nmos_slvt l=20n nfin=2 $ copy of the ref side
Ndt3 divt divt1 vdd vdd pmos_slvt l=20n nfin=2 $ copy of the ref side
Ndt4 divt divt1 vss vss nmos_rvt l=20n nfin=2 $ copy of the ref side
Ndv0 dv0 divt1 dv0 vss nmos_rvt l=20n nfin=2 $ copy of the ref side
Ndv1 dv1 divt1 dv1 vss nmos_rvt l=20n nfin=4 $ copy of the ref side
Ndv2 dv2 divt1 dv2 vss nmos_rvt l=20n nfin=8 $ copy of the ref side
Ndv3 dv3 divt1 dv3 vss nmos_rvt l=20n nfin=16 $ copy of the ref side
Ndv4 dv4 divt1 dv4 vss nmos_rvt l=20n nfin=32 $ copy of the ref side
Ndvx vss divt1 vss vss nmos_rvt l=20n nfin=2 $ always on, centres the trim at code 16

* bit nodes
* each trim bit is inverted twice on the core supply, for the ref and the
* div side, so a varactor sees vss or vdd and never a logic level. A bit
* node switched with a sharp edge couples its channel charge into the
* inverter output, so every bit node is slowed to about 50 ps by a
* resistor, and its capacitor holds it while the channel charge flows at
* an edge
Nti0 tb0 trim0 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, with the resistor about 50 ps
Nti1 tb0 trim0 vss vss nmos_rvt l=20n nfin=1 $ minimum, with the resistor about 50 ps
Nti2 tb1 trim1 vdd vdd pmos_rvt l=20n nfin=2 $ twice the previous bit for twice the capacitor
Nti3 tb1 trim1 vss vss nmos_rvt l=20n nfin=2 $ twice the previous bit for twice the capacitor
Nti4 tb2 trim2 vdd vdd pmos_rvt l=20n nfin=4 $ twice the previous bit for twice the capacitor
Nti5 tb2 trim2 vss vss nmos_rvt l=20n nfin=4 $ twice the previous bit for twice the capacitor
Nti6 tb3 trim3 vdd vdd pmos_rvt l=20n nfin=8 $ twice the previous bit for twice the capacitor
Nti7 tb3 trim3 vss vss nmos_rvt l=20n nfin=8 $ twice the previous bit for twice the capacitor
Nti8 tb4 trim4 vdd vdd pmos_rvt l=20n nfin=16 $ twice the previous bit for twice the capacitor
Nti9 tb4 trim4 vss vss nmos_rvt l=20n nfin=16 $ twice the previous bit for twice the capacitor
Ntc0 tc0 tb0 vdd vdd pmos_rvt l=20n nfin=1 $ as for tb0
Ntc1 tc0 tb0 vss vss nmos_rvt l=20n nfin=1 $ as for tb0
Ntc2 tc1 tb1 vdd vdd pmos_rvt l=20n nfin=2 $ as for tb1
Ntc3 tc1 tb1 vss vss nmos_rvt l=20n nfin=2 $ as for tb1
Ntc4 tc2 tb2 vdd vdd pmos_rvt l=20n nfin=4 $ as for tb2
Ntc5 tc2 tb2 vss vss nmos_rvt l=20n nfin=4 $ as for tb2
Ntc6 tc3 tb3 vdd vdd pmos_rvt l=20n nfin=8 $ as for tb3
Ntc7 tc3 tb3 vss vss nmos_rvt l=20n nfin=8 $ as for tb3
Ntc8 tc4 tb4 vdd vdd pmos_rvt l=20n nfin=16 $ as for tb4
Ntc9 tc4 tb4 vss vss nmos_rvt l=20n nfin=16 $ as for tb4
Rtv0 tb0 tv0 {12.5k*res_scale} $ about 50 ps with the bit's capacitor
Rtv1 tb1 tv1 {6.25k*res_scale} $ halved with each bit
Rtv2 tb2 tv2 {3.125k*res_scale} $ halved with each bit
Rtv3 tb3 tv3 {1.5625k*res_scale} $ halved with each bit
Rtv4 tb4 tv4 {0.78125k*res_scale} $ halved with each bit
Rdv0 tc0 dv0 {12.5k*res_scale} $ as on the ref side
Rdv1 tc1 dv1 {6.25k*res_scale} $ as on the ref side
Rdv2 tc2 dv2 {3.125k*res_scale} $ as on the ref side
Rdv3 tc3 dv3 {1.5625k*res_scale} $ as on the ref side
Rdv4 tc4 dv4 {0.78125k*res_scale} $ as on the ref side
Ctv0 tv0 vss {2f*cap_scale} $ 1 ff a varactor fin, so every bit node moves alike at an edge
Ctv1 tv1 vss {4f*cap_scale} $ 1 ff a varactor fin, so every bit node moves alike at an edge
Ctv2 tv2 vss {8f*cap_scale} $ 1 ff a varactor fin, so every bit node moves alike at an edge
Ctv3 tv3 vss {16f*cap_scale} $ 1 ff a varactor fin, so every bit node moves alike at an edge
Ctv4 tv4 vss {32f*cap_scale} $ 1 ff a varactor fin, so every bit node moves alike at an edge
Cdv0 dv0 vss {2f*cap_scale} $ as on the ref side
Cdv1 dv1 vss {4f*cap_scale} $ as on the ref side
Cdv2 dv2 vss {8f*cap_scale} $ as on the ref side
Cdv3 dv3 vss {16f*cap_scale} $ as on the ref side
Cdv4 dv4 vss {32f*cap_scale} $ as on the ref side

* sense, an arbiter between the trimmed ref and div, read by a tspc flop
* the arbiter is symmetric, so it decides where the two inputs arrive together
Nar1 refwin reft vdd vdd pmos_rvt l=20n nfin=1 $ arbiter nand
Nar2 refwin divwin vdd vdd pmos_rvt l=20n nfin=1 $ arbiter nand
Nar3 refwin reft ar3 vss nmos_rvt l=20n nfin=1 $ arbiter nand
Nar4 ar3 divwin vss vss nmos_rvt l=20n nfin=1 $ arbiter nand
Nas1 divwin divt vdd vdd pmos_rvt l=20n nfin=1 $ arbiter nand
Nas2 divwin refwin vdd vdd pmos_rvt l=20n nfin=1 $ arbiter nand
Nas3 divwin divt as3 vss nmos_rvt l=20n nfin=1 $ arbiter nand
Nas4 as3 refwin vss vss nmos_rvt l=20n nfin=1 $ arbiter nand
Nrw1 vdd divwin vdd vdd pmos_rvt l=20n nfin=1 $ dummy gate, balances the flop input on refwin
Nrw2 vss divwin vss vss nmos_rvt l=20n nfin=1 $ dummy gate, balances the flop input on refwin

* read clock, the trimmed ref delayed past the arbiter resolution, so the
* margin does not depend on the trim code
Ncd1 ck1 reft vdd vdd pmos_rvt l=20n nfin=1 $ delay
Ncd2 ck1 reft vss vss nmos_rvt l=20n nfin=1 $ delay
Ncd3 ck2 ck1 vdd vdd pmos_rvt l=160n nfin=1 $ long, a shorter read reads an unresolved arbiter as early
Ncd4 ck2 ck1 vss vss nmos_rvt l=160n nfin=1 $ long, a shorter read reads an unresolved arbiter as early
Ncd5 ck3 ck2 vdd vdd pmos_rvt l=160n nfin=1 $ long, a shorter read reads an unresolved arbiter as early
Ncd6 ck3 ck2 vss vss nmos_rvt l=160n nfin=1 $ long, a shorter read reads an unresolved arbiter as early
Ncd7 ck ck3 vdd vdd pmos_rvt l=20n nfin=1 $ delay
Ncd8 ck ck3 vss vss nmos_rvt l=20n nfin=1 $ delay
Ndx1 divx divt vdd vdd pmos_rvt l=20n nfin=1 $ dummy, same load on divt as the read clock on reft
Ndx2 divx divt vss vss nmos_rvt l=20n nfin=1 $ dummy, same load on divt as the read clock on reft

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
Cw_reft1 reft1 vss {0.15f*cap_scale}
Cw_reft reft vss {0.15f*cap_scale}
Cw_divt1 divt1 vss {0.15f*cap_scale}
Cw_divt divt vss {0.15f*cap_scale}
Cw_tb0 tb0 vss {0.15f*cap_scale}
Cw_tb1 tb1 vss {0.15f*cap_scale}
Cw_tb2 tb2 vss {0.15f*cap_scale}
Cw_tb3 tb3 vss {0.15f*cap_scale}
Cw_tb4 tb4 vss {0.15f*cap_scale}
Cw_tc0 tc0 vss {0.15f*cap_scale}
Cw_tc1 tc1 vss {0.15f*cap_scale}
Cw_tc2 tc2 vss {0.15f*cap_scale}
Cw_tc3 tc3 vss {0.15f*cap_scale}
Cw_tc4 tc4 vss {0.15f*cap_scale}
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
