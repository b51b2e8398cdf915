.subckt lz_vco vdd vss vtune band0 band1 band2 band3 band4 band5 enable out wire=1

* enable is restored to vdd levels before it reaches any device of the
* v-to-i, so the logic supply sets neither the floor current nor the
* resistance of the switch
Nrn1 enb enable vss vss nmos_rvt l=20n nfin=1 $ minimum, enable is static while the ring runs
Nrp1 enb enable vdd vdd pmos_rvt l=20n nfin=1 $ minimum, enable is static while the ring runs
Nrn2 en enb vss vss nmos_rvt l=20n nfin=2 $ drives the switch gate and three one-fin holds
Nrp2 en enb vdd vdd pmos_rvt l=20n nfin=2 $ drives the switch gate and three one-fin holds

* v-to-i, a fixed part from vdd and a tuned part from vtune
Ntune vbp vtune deg vss nmos_slvt l=40n nfin=6 $ slvt conducts at 0.2 v, wide so rdeg sets the gain at the top
Rdeg deg src {5.3k*res_scale}
Nfix vbp vdd src vss nmos_rvt l=40n nfin=5 $ floor current from vdd, places band 0 at ss_hot and band 63 at ff_cold
Nen src en vss vss nmos_rvt l=20n nfin=24 $ switch, a few millivolts across it
Npdio vbp vbp vdd vdd pmos_rvt l=40n nfin=38 $ ring pmos sources mirror it at 96/38
Npmir vbn vbp vdd vdd pmos_rvt l=40n nfin=38 $ copies the current to the nmos side
Nndio vbn vbn vss vss nmos_rvt l=40n nfin=38 $ ring nmos sources mirror it at 96/38

* enable low parks the ring with out low. src must not float then, because
* at ff_cold a floating src sent newton to a nan when enable rose
Npoff vbp en vdd vdd pmos_rvt l=20n nfin=1 $ only holds vbp at vdd
Npkeep n3 en vdd vdd pmos_rvt l=20n nfin=1 $ only holds n3 high, the ring is unpowered
Npsrc src en vdd vdd pmos_rvt l=20n nfin=1 $ only holds src and deg at vdd

* ring
Xs1 n3 n1 vdd vss vbp vbn band0 band1 band2 band3 band4 band5 lz_vco_stage wire={wire}
Xs2 n1 n2 vdd vss vbp vbn band0 band1 band2 band3 band4 band5 lz_vco_stage wire={wire}
Xs3 n2 n3 vdd vss vbp vbn band0 band1 band2 band3 band4 band5 lz_vco_stage wire={wire}

* full swing restore
Nnout out n3 vss vss nmos_rvt l=20n nfin=22 $ drives the divider and the output buffer
Npout out n3 vdd vdd pmos_rvt l=20n nfin=12 $ narrower than the nmos to centre the duty cycle

* osdi devices add no gmin, so nodes that only off devices touch get 1 gohm
* to vss, or the operating point with enable low does not converge
Rlk_vbn vbn vss {1g*res_scale}

Cw_enb enb vss {0.15f*wire*cap_scale}
Cw_en en vss {0.15f*wire*cap_scale}
Cw_deg deg vss {0.15f*wire*cap_scale}
Cw_vbp vbp vss {0.15f*wire*cap_scale}
Cw_vbn vbn vss {0.15f*wire*cap_scale}
Cw_src src vss {0.15f*wire*cap_scale}
Cw_n1 n1 vss {0.15f*wire*cap_scale}
Cw_n2 n2 vss {0.15f*wire*cap_scale}
Cw_n3 n3 vss {0.15f*wire*cap_scale}
.ends lz_vco

.subckt lz_vco_stage in out vdd vss vbp vbn band0 band1 band2 band3 band4 band5 wire=1

* current-starved inverter
Nps a vbp vdd vdd pmos_rvt l=40n nfin=96 $ twice the switch so the source sets the current
Np out in a vdd pmos_rvt l=40n nfin=48 $ l=40n for flicker, width for the speed of band 0 at ss_hot
Nn out in b vss nmos_rvt l=40n nfin=48 $ matched to the pmos
Nns b vbn vss vss nmos_rvt l=40n nfin=96 $ twice the switch so the source sets the current

* band bank, binary, larger code adds capacitance
Ns0 out band0 c0 vss nmos_rvt l=20n nfin=2 $ lsb, 2 fins keep the rc under 5 ps
Ns1 out band1 c1 vss nmos_rvt l=20n nfin=4 $ scaled with its capacitor
Ns2 out band2 c2 vss nmos_rvt l=20n nfin=8 $ scaled with its capacitor
Ns3 out band3 c3 vss nmos_rvt l=20n nfin=16 $ scaled with its capacitor
Ns4 out band4 c4 vss nmos_rvt l=20n nfin=32 $ scaled with its capacitor
Ns5 out band5 c5 vss nmos_rvt l=20n nfin=64 $ scaled with its capacitor
C0 c0 vss {0.88f*cap_scale}
C1 c1 vss {1.76f*cap_scale}
C2 c2 vss {3.52f*cap_scale}
C3 c3 vss {7.04f*cap_scale}
C4 c4 vss {14.08f*cap_scale}
C5 c5 vss {28.16f*cap_scale}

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
