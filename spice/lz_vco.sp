.subckt lz_vco vdd vss vtune vslow band0 band1 band2 band3 band4 band5 enable out wire=1

* enable and the band bits are restored to vdd levels before they reach any
* device, so the logic supply sets neither the current nor the bank
Nrn1 enb enable vss vss nmos_rvt l=20n nfin=1 $ minimum, enable is static while the ring runs
Nrp1 enb enable vdd vdd pmos_rvt l=20n nfin=1 $ minimum, enable is static while the ring runs
Nrn2 en enb vss vss nmos_rvt l=20n nfin=4 $ drives the 200-fin switch and three one-fin holds
Nrp2 en enb vdd vdd pmos_rvt l=20n nfin=4 $ drives the 200-fin switch and three one-fin holds
Xb0 vdd vss band0 bs0 lz_vco_bit fin_a=1 fin_b=2 wire={wire} $ bit 0 drives the gates of 3 x 12 switch fins
Xb1 vdd vss band1 bs1 lz_vco_bit fin_a=1 fin_b=3 wire={wire} $ bit 1 drives 3 x 24 fins
Xb2 vdd vss band2 bs2 lz_vco_bit fin_a=1 fin_b=6 wire={wire} $ bit 2 drives 3 x 49 fins
Xb3 vdd vss band3 bs3 lz_vco_bit fin_a=1 fin_b=12 wire={wire} $ bit 3 drives 3 x 98 fins
Xb4 vdd vss band4 bs4 lz_vco_bit fin_a=2 fin_b=24 wire={wire} $ bit 4 drives 3 x 195 fins
Xb5 vdd vss band5 bs5 lz_vco_bit fin_a=4 fin_b=49 wire={wire} $ bit 5 drives 3 x 390 fins

* v-to-i: a floor resistor and a complementary tuning pair, all summed in the
* pmos diode. the nmos carries the gain at the top of the window and the pmos
* at the bottom, where the nmos is near its threshold at cold
Rfloor vbp src {335*res_scale} $ 320 before the slow pair, takes back its net current with vslow at vdd/2
Ntn vbp vtune degn vss nmos_lvt l=80n nfin=18 $ with rtn, flat gain across the upper half of the window
Rtn degn src {800*res_scale}
Ntp vbp vtune degp vdd pmos_rvt l=80n nfin=22 $ with rtp, turns off near the top as ntn takes over
Rtp vdd degp {480*res_scale}

* slow input from lz_track, a second complementary pair into the same diode
Nsn vbp vslow degsn vss nmos_lvt l=80n nfin=45 $ 2.5 times ntn, the upward reach binds at 125 c and low supply
Rsn degsn src {320*res_scale} $ 800/2.5
Nsp vbp vslow degsp vdd pmos_rvt l=80n nfin=22 $ as ntp, the downward reach is the easier side
Rsp vdd degsp {480*res_scale} $ as rtp
Nen src en vss vss nmos_rvt l=20n nfin=200 $ switch, a few millivolts at 1.2 ma
Npdio vbp vbp vdd vdd pmos_rvt l=40n nfin=380 $ ring pmos sources mirror it at 960/380
Npmir vbn vbp vdd vdd pmos_rvt l=40n nfin=380 $ copies the current to the nmos side
Nndio vbn vbn vss vss nmos_rvt l=40n nfin=380 $ ring nmos sources mirror it at 960/380

* enable low parks the ring with n3 high and every current off. src and degp
* must not float then, because a floating src sent newton to a nan when
* enable rose at ff_cold
Npoff vbp en vdd vdd pmos_rvt l=20n nfin=2 $ only holds vbp at vdd
Npkeep n3 en vdd vdd pmos_rvt l=20n nfin=2 $ only holds n3 high, the ring is unpowered
Npsrc src en vdd vdd pmos_rvt l=20n nfin=1 $ only holds src, degn and degsn at vdd

* ring
Xs1 n3 n1 vdd vss vbp vbn bs0 bs1 bs2 bs3 bs4 bs5 lz_vco_stage wire={wire}
Xs2 n1 n2 vdd vss vbp vbn bs0 bs1 bs2 bs3 bs4 bs5 lz_vco_stage wire={wire}
Xs3 n2 n3 vdd vss vbp vbn bs0 bs1 bs2 bs3 bs4 bs5 lz_vco_stage wire={wire}

* full swing restore
Nnout out n3 vss vss nmos_rvt l=20n nfin=22 $ drives the divider and the output buffer
Npout out n3 vdd vdd pmos_rvt l=20n nfin=12 $ narrower than the nmos to centre the duty cycle

* osdi devices add no gmin, so nodes that only off devices touch get 1 gohm
* to vss, or the operating point with enable low does not converge
Rlk_vbn vbn vss {1g*res_scale}

Cw_enb enb vss {0.15f*wire*cap_scale}
Cw_en en vss {0.15f*wire*cap_scale}
Cw_degn degn vss {0.15f*wire*cap_scale}
Cw_degp degp vss {0.15f*wire*cap_scale}
Cw_degsn degsn vss {0.15f*wire*cap_scale}
Cw_degsp degsp vss {0.15f*wire*cap_scale}
Cw_vbp vbp vss {0.15f*wire*cap_scale}
Cw_vbn vbn vss {0.15f*wire*cap_scale}
Cw_src src vss {0.15f*wire*cap_scale}
Cw_n1 n1 vss {0.15f*wire*cap_scale}
Cw_n2 n2 vss {0.15f*wire*cap_scale}
Cw_n3 n3 vss {0.15f*wire*cap_scale}
.ends lz_vco

* one band bit, restored to vdd and buffered for the switches of all three stages
.subckt lz_vco_bit vdd vss in out fin_a=1 fin_b=1 wire=1
Nna mid in vss vss nmos_rvt l=20n nfin={fin_a} $ set by the instance
Npa mid in vdd vdd pmos_rvt l=20n nfin={fin_a} $ set by the instance
Nnb out mid vss vss nmos_rvt l=20n nfin={fin_b} $ set by the instance
Npb out mid vdd vdd pmos_rvt l=20n nfin={fin_b} $ set by the instance
Cw_mid mid vss {0.15f*wire*cap_scale}
Cw_out out vss {0.15f*wire*cap_scale}
.ends lz_vco_bit

.subckt lz_vco_stage in out vdd vss vbp vbn band0 band1 band2 band3 band4 band5 wire=1

* current-starved inverter
Nps a vbp vdd vdd pmos_rvt l=40n nfin=960 $ three times the switch so the source sets the current
Np out in a vdd pmos_slvt l=40n nfin=320 $ slvt keeps the frequency proportional to the current at ss_hot
Nn out in b vss nmos_slvt l=40n nfin=320 $ matched to the pmos
Nns b vbn vss vss nmos_rvt l=40n nfin=960 $ three times the switch so the source sets the current

* band bank, binary, larger code adds capacitance. lvt switches stay well on
* at mid supply; with rvt switches the bank hid behind their resistance there
* and the ring had a stable operating point at ss_hot
Ns0 out band0 c0 vss nmos_lvt l=20n nfin=12 $ lsb, 0.45 ff a fin keeps the rc under 3 ps
Ns1 out band1 c1 vss nmos_lvt l=20n nfin=24 $ scaled with its capacitor
Ns2 out band2 c2 vss nmos_lvt l=20n nfin=49 $ scaled with its capacitor
Ns3 out band3 c3 vss nmos_lvt l=20n nfin=98 $ scaled with its capacitor
Ns4 out band4 c4 vss nmos_lvt l=20n nfin=195 $ scaled with its capacitor
Ns5 out band5 c5 vss nmos_lvt l=20n nfin=390 $ scaled with its capacitor
C0 c0 vss {5.37f*cap_scale}
C1 c1 vss {10.74f*cap_scale}
C2 c2 vss {21.48f*cap_scale}
C3 c3 vss {42.96f*cap_scale}
C4 c4 vss {85.92f*cap_scale}
C5 c5 vss {171.84f*cap_scale}

* leak paths, as in lz_vco
Rlk_a a vss {1g*res_scale}
Rlk_b b vss {1g*res_scale}
Rlk_out out vss {1g*res_scale}
Rlk_c0 c0 vss {1g*res_scale}
Rlk_c1 c1 vss {1g*res_scale}
Rlk_c2 c2 vss {1g*res_scale}
Rlk_c3 c3 vss {1g*res_scale}
Rlk_c4 c4 vss {1g*res_scale}
Rlk_c5 c5 vss {1g*res_scale}

Cw_a a vss {0.15f*wire*cap_scale}
Cw_b b vss {0.15f*wire*cap_scale}
Cw_c0 c0 vss {0.15f*wire*cap_scale}
Cw_c1 c1 vss {0.15f*wire*cap_scale}
Cw_c2 c2 vss {0.15f*wire*cap_scale}
Cw_c3 c3 vss {0.15f*wire*cap_scale}
Cw_c4 c4 vss {0.15f*wire*cap_scale}
Cw_c5 c5 vss {0.15f*wire*cap_scale}
.ends lz_vco_stage
