.subckt lz_cp vdd vss nbias up upb dn dnb icp0 icp1 out

* code select, off units have their gates grounded
Nni0 icp0b icp0 vss vss nmos_rvt l=20n nfin=1 $ static control
Npi0 icp0b icp0 vdd vdd pmos_rvt l=20n nfin=1 $ static control
Nni1 icp1b icp1 vss vss nmos_rvt l=20n nfin=1 $ static control
Npi1 icp1b icp1 vdd vdd pmos_rvt l=20n nfin=1 $ static control
Ntn0 nbias icp0 g0 vss nmos_rvt l=20n nfin=1 $ passes a gate, no dc current
Ntp0 nbias icp0b g0 vdd pmos_rvt l=20n nfin=1 $ passes a gate, no dc current
Noff0 g0 icp0b vss vss nmos_rvt l=20n nfin=1 $ holds the unit off
Ntn1 nbias icp1 g1 vss nmos_rvt l=20n nfin=1 $ passes a gate, no dc current
Ntp1 nbias icp1b g1 vdd pmos_rvt l=20n nfin=1 $ passes a gate, no dc current
Noff1 g1 icp1b vss vss nmos_rvt l=20n nfin=1 $ holds the unit off

* sink, (2 + code) units of the bias reference
Nsink sink nbias vss vss nmos_rvt l=40n nfin=16 $ two units
Nsink0 sink g0 vss vss nmos_rvt l=40n nfin=8 $ one unit
Nsink1 sink g1 vss vss nmos_rvt l=40n nfin=16 $ two units

* source, its gate is set by the replica amplifier to match the sink
Nsrc source pgate vdd vdd pmos_rvt l=40n nfin=96 $ saturated with 0.15 v across it at the top of the window

* steering switches
Nup out upb source vdd pmos_rvt l=20n nfin=24 $ 50 mv drop at 100 ua, the pmos has less gate drive
Nupd dummy up source vdd pmos_rvt l=20n nfin=24 $ same as the output side
Ndn out dn sink vss nmos_lvt l=20n nfin=16 $ 20 mv drop at 125 ua, lvt for the offset
Ndnd dummy dnb sink vss nmos_lvt l=20n nfin=16 $ same as the output side

* replica amplifier, holds dummy at out by trimming the source
Nrd amp dummy rtail vss nmos_slvt l=40n nfin=2 $ low vgs for a common mode down to 0.2 v
Nro pgate out rtail vss nmos_slvt l=40n nfin=2 $ low vgs for a common mode down to 0.2 v
Nrla amp amp vdd vdd pmos_rvt l=40n nfin=2 $ mirror load
Nrlb pgate amp vdd vdd pmos_rvt l=40n nfin=2 $ mirror load
Nrt rtail nbias vss vss nmos_rvt l=40n nfin=1 $ about 3 ua, keeps the loop slow
Cc pgate vdd {5p*cap_scale}
Cd dummy vss {100f*cap_scale}

Cw_icp0b icp0b vss {0.15f*cap_scale}
Cw_icp1b icp1b vss {0.15f*cap_scale}
Cw_g0 g0 vss {0.15f*cap_scale}
Cw_g1 g1 vss {0.15f*cap_scale}
Cw_sink sink vss {0.15f*cap_scale}
Cw_source source vss {0.15f*cap_scale}
Cw_pgate pgate vss {0.15f*cap_scale}
Cw_dummy dummy vss {0.15f*cap_scale}
Cw_amp amp vss {0.15f*cap_scale}
Cw_rtail rtail vss {0.15f*cap_scale}
.ends lz_cp
