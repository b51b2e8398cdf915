.subckt lz_track vdd vss vctrl vmid nbias track enable vslow

* control levels
Ntn1 trackb track vss vss nmos_rvt l=20n nfin=1 $ drives two one-fin gates
Ntp1 trackb track vdd vdd pmos_rvt l=20n nfin=1 $ drives two one-fin gates
Nen1 enableb enable vss vss nmos_rvt l=20n nfin=1 $ static, drives nrn alone
Nen2 enableb enable vdd vdd pmos_rvt l=20n nfin=1 $ static, drives nrn alone

* degenerated pair, vctrl against vmid. rdeg sets the transconductance to
* about 1/(rdeg + 1/gm), so the slow crossover follows the resistor rather
* than the subthreshold slope, which moves 1.7 times from -40 to 125 c
Nina da vmid sa vss nmos_slvt l=80n nfin=2 $ slvt keeps the tail above 0.1 v at vmid
Ninb db vctrl sb vss nmos_slvt l=80n nfin=2 $ matched to nina
Rdega sa tail {530k*res_scale} $ with 1/gm about 690 kohm of differential transresistance
Rdegb sb tail {530k*res_scale} $ matched to rdega
Ntail tail nbias sw vss nmos_rvt l=320n nfin=1 $ long, about 0.4 ua from the pump's 3 ua a fin reference
Nsw sw track vss vss nmos_rvt l=20n nfin=1 $ track low turns the whole stage off

* mirrors to a rail-to-rail output: pdb sources ib, nd and no sink ia
Npda da da vdd vdd pmos_rvt l=320n nfin=2 $ diode load, long for matching
Npdb db db vdd vdd pmos_rvt l=320n nfin=2 $ diode load, long for matching
Npo out db vdd vdd pmos_rvt l=320n nfin=2 $ unit mirror of npdb
Npm nd da vdd vdd pmos_rvt l=320n nfin=2 $ unit mirror of npda
Nnd nd nd vss vss nmos_rvt l=320n nfin=2 $ diode, long for matching
Nno out nd vss vss nmos_rvt l=320n nfin=2 $ unit mirror of nnd

* integrate while track is high, hold on ch while it is low
Ngn out track vslow vss nmos_rvt l=40n nfin=1 $ long and narrow, leaks little in hold
Ngp out trackb vslow vdd pmos_rvt l=40n nfin=1 $ long and narrow, as ngn
Ch vslow vss {13p*cap_scale} $ with the pair, the slow zero near 30 khz at the tt lock band, 200 times below crossover

* enable low returns vslow to the centre of its range. The gates see only
* 0.35 v of drive at vmid, and their leakage sets the droop in hold
Nrn vmid enableb vslow vss nmos_rvt l=20n nfin=8 $ short and wide, within 1 mv of vmid in 0.45 us at ss_cold
Nrp vmid enable vslow vdd pmos_rvt l=20n nfin=8 $ as nrn

* osdi devices add no gmin, and these nodes see only off devices while track is low
Rlk_out out vss {1g*res_scale}
Rlk_tail tail vss {1g*res_scale}
Rlk_sw sw vss {1g*res_scale}
Rlk_nd nd vss {1g*res_scale}

Cw_trackb trackb vss {0.15f*cap_scale}
Cw_enableb enableb vss {0.15f*cap_scale}
Cw_da da vss {0.15f*cap_scale}
Cw_db db vss {0.15f*cap_scale}
Cw_sa sa vss {0.15f*cap_scale}
Cw_sb sb vss {0.15f*cap_scale}
Cw_tail tail vss {0.15f*cap_scale}
Cw_sw sw vss {0.15f*cap_scale}
Cw_nd nd vss {0.15f*cap_scale}
Cw_out out vss {0.15f*cap_scale}
.ends lz_track
