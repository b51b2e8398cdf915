pump output during a reset pulse
* needs header.spice, cells.spice, kit_cells.spice, pump_probe.spice and params.spice in the run folder
.include header.spice
.include cells.spice
.include kit_cells.spice
.include pump_probe.spice
.include params.spice

Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* both output switches on, both dummy switches off
Ven enable_b 0 0
Xen 0 vlogic enable_b enable INVx1_ASAP7_75t_R
Vicp0 icp0_b 0 {icp0_in}
Vicp1 icp1_b 0 {icp1_in}
Xicp0 0 vlogic icp0_b icp0 INVx1_ASAP7_75t_R
Xicp1 0 vlogic icp1_b icp1 INVx1_ASAP7_75t_R
Vup up_b 0 0
Vupb upb_b 0 {vdd}
Vdn dn_b 0 0
Vdnb dnb_b 0 {vdd}
Xup 0 vlogic up_b up INVx1_ASAP7_75t_R
Xupb 0 vlogic upb_b upb INVx1_ASAP7_75t_R
Xdn 0 vlogic dn_b dn INVx1_ASAP7_75t_R
Xdnb 0 vlogic dnb_b dnb INVx1_ASAP7_75t_R

* starting guesses, the code nodes at their levels, or newton can miss the operating point
.nodeset v(xbias.gate)={0.63*vdd} v(xbias.core)={0.55*vdd} v(xbias.fold)={0.55*vdd} v(xbias.sense)={0.17*vdd}
+ v(xbias.kick)={0.03*vdd} v(nbias)={0.58*vdd} v(icp0)={vdd-icp0_in} v(icp1)={vdd-icp1_in}
+ v(xcp.icp0b)={icp0_in} v(xcp.icp1b)={icp1_in}

xbias vdd 0 enable nbias vmid lz_bias
xcp vdd 0 nbias up upb dn dnb icp0 icp1 vctrl steered_up steered_dn pgate dummy lz_cp_probe
Cw_nbias nbias 0 {0.15f*cap_scale}

* a 20 ps pulse is far shorter than the replica loop, so pgate stays at
* its idle value on its capacitor and the dummy node at vctrl
Vpgate pgate 0 {pgate}
Vdummy dummy 0 {vlock}

* vctrl stepped 1 mv either side of the lock voltage for the output conductance
Vhold vctrl 0 {vlock}
.dc Vhold {vlock-1m} {vlock+1m} 1m

.control
run
let on_na = i(Vhold)[1]*1e9
let conductance_us = (i(Vhold)[0]-i(Vhold)[2])/2m*1e6
print on_na conductance_us
echo run_done = 1
.endc
.end
