.subckt lz_bias vdd vss enable nbias vmid

* divider, stays on so preset can hold vmid while enable is low
Rtop vdd vtap {800*res_scale}
Rmid vtap vmid {1.2k*res_scale}
Rbot vmid vss {2k*res_scale}

* unit current is vdd/5 across rset, the same resistor type as r2
* rset is 3% low so the pump, whose sinks sit below the diode voltage, gives 100 ua at vmid
Rset vdd sense {5.36k*res_scale}
Npass nbias gate sense vdd pmos_slvt l=20n nfin=16 $ stays on with 0.1 v across it at ss_cold
Nref nbias nbias vss vss nmos_rvt l=40n nfin=8 $ unit device of the pump, 3 ua a fin

* error amplifier
* no separate start-up device: the tail is a resistor, so the amplifier is
* always biased and pulls the gate down as soon as enable releases it
Nina diode vtap tail vss nmos_rvt l=40n nfin=2 $ large vgs leaves the tail low
Ninb gate sense tail vss nmos_rvt l=40n nfin=2 $ large vgs leaves the tail low
Nlda diode diode vdd vdd pmos_rvt l=40n nfin=4 $ gate sits near the diode, low offset
Nldb gate diode vdd vdd pmos_rvt l=40n nfin=4 $ gate sits near the diode, low offset
Rtail tail vss {20k*res_scale}
Cc gate vdd {0.5p*cap_scale}

* enable low parks the pass device
Noff gate enable vdd vdd pmos_rvt l=20n nfin=2 $ pulls gate to vdd

Cw_vtap vtap vss {0.15f*cap_scale}
Cw_sense sense vss {0.15f*cap_scale}
Cw_gate gate vss {0.15f*cap_scale}
Cw_diode diode vss {0.15f*cap_scale}
Cw_tail tail vss {0.15f*cap_scale}
.ends lz_bias
