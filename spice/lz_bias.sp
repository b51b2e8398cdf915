.subckt lz_bias vdd vss enable nbias vmid

* vmid divider, stays on so preset can hold vmid while enable is low
Rtop vdd vmid {2k*res_scale} $ half the supply, 1 kohm to preset the filter
Rbot vmid vss {2k*res_scale} $ half the supply, 1 kohm to preset the filter

* reference core
* an rvt and an slvt device at the same current differ in gate voltage by
* their work functions, about 0.12 v at every corner and temperature, and
* the amplifier places that difference across rset. The fin ratio 12:10
* matches the mobility ratio of the two flavours, so their overdrives cancel
Npa core gate vdd vdd pmos_rvt l=40n nfin=16 $ rvt, the slvt mirror left newton without an operating point
Npb fold gate vdd vdd pmos_rvt l=40n nfin=16 $ copy of npa
Npc nbias gate vdd vdd pmos_rvt l=40n nfin=16 $ copy of npa, feeds the pump reference
Nhi core core vss vss nmos_rvt l=40n nfin=12 $ high threshold side
Nlo fold core sense vss nmos_slvt l=40n nfin=10 $ low threshold side, fins set by the mobility ratio
Rset sense vss {4.67k*res_scale} $ 4 % below 0.12 v over 25 ua, because the pump sinks sit below the diode voltage
Nref nbias nbias vss vss nmos_rvt l=40n nfin=8 $ unit device of the pump, 3 ua a fin
Cn nbias vss {1p*cap_scale} $ holds nbias within 0.1 mv while a pump pulse switches the sink

* error amplifier holds fold at core
Nina diode fold tail vss nmos_slvt l=40n nfin=2 $ slvt for a common mode near 0.35 v
Ninb gate core tail vss nmos_slvt l=40n nfin=2 $ slvt for a common mode near 0.35 v
Nlda diode diode vdd vdd pmos_rvt l=40n nfin=4 $ mirror load
Nldb gate diode vdd vdd pmos_rvt l=40n nfin=4 $ mirror load
Rtail tail vss {20k*res_scale} $ about 7 ua of tail at tt
Cc gate vdd {1p*cap_scale} $ dominant pole of the reference loop, tied to vdd so the mirror gate follows a supply step

* start-up, kick is high while enabled with core still low
Nen1 enb enable vdd vdd pmos_rvt l=20n nfin=1 $ static control
Nen2 enb enable vss vss nmos_rvt l=20n nfin=1 $ static control
Nsu1 kick core vss vss nmos_rvt l=20n nfin=4 $ holds kick low once core is up
Nsu2 kick enb vdd vdd pmos_rvt l=320n nfin=1 $ weak pull-up, under 1 ua
Nsu3 gate kick vss vss nmos_rvt l=20n nfin=1 $ pulls gate down while core is low
Nsu4 kick enb vss vss nmos_rvt l=20n nfin=1 $ holds kick low while parked

* enable low parks the mirror
Noff gate enable vdd vdd pmos_rvt l=20n nfin=2 $ pulls gate to vdd

Cw_core core vss {0.15f*cap_scale}
Cw_fold fold vss {0.15f*cap_scale}
Cw_sense sense vss {0.15f*cap_scale}
Cw_gate gate vss {0.15f*cap_scale}
Cw_diode diode vss {0.15f*cap_scale}
Cw_tail tail vss {0.15f*cap_scale}
Cw_kick kick vss {0.15f*cap_scale}
Cw_enb enb vss {0.15f*cap_scale}
.ends lz_bias
