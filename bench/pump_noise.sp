pump output noise with its bias
* needs header.spice, cells.spice, kit_cells.spice, pump_probe.spice and params.spice in the run folder
.include header.spice
.include cells.spice
.include kit_cells.spice
.include pump_probe.spice
.include params.spice

Vdd vdd 0 dc {vdd} ac 1
Vlogic vlogic 0 {vdd}

* enable, pump code and idle steering inputs through kit inverters
Ven enable_b 0 0
Xen 0 vlogic enable_b enable INVx1_ASAP7_75t_R
Vicp0 icp0_b 0 {icp0_in}
Vicp1 icp1_b 0 {icp1_in}
Xicp0 0 vlogic icp0_b icp0 INVx1_ASAP7_75t_R
Xicp1 0 vlogic icp1_b icp1 INVx1_ASAP7_75t_R
Vup up_b 0 {vdd}
Vupb upb_b 0 0
Vdn dn_b 0 {vdd}
Vdnb dnb_b 0 0
Xup 0 vlogic up_b up INVx1_ASAP7_75t_R
Xupb 0 vlogic upb_b upb INVx1_ASAP7_75t_R
Xdn 0 vlogic dn_b dn INVx1_ASAP7_75t_R
Xdnb 0 vlogic dnb_b dnb INVx1_ASAP7_75t_R

* starting guesses, the code nodes at their levels, or newton can miss the operating point
.nodeset v(xbias.gate)={0.63*vdd} v(xbias.core)={0.55*vdd} v(xbias.fold)={0.55*vdd} v(xbias.sense)={0.17*vdd}
+ v(xbias.kick)={0.03*vdd} v(nbias)={0.58*vdd} v(icp0)={vdd-icp0_in} v(icp1)={vdd-icp1_in}
+ v(xcp.icp0b)={icp0_in} v(xcp.icp1b)={icp1_in}

* the probe copy of lz_cp brings out the source and sink currents that
* the dummy switches carry, which a pulse steers to vctrl
xbias vdd 0 enable nbias vmid lz_bias
xcp vdd 0 nbias up upb dn dnb icp0 icp1 vctrl steered_up steered_dn pgate dummy lz_cp_probe
Cw_nbias nbias 0 {0.15f*cap_scale}

* vctrl held at the lock voltage, the holding current is the idle output's noise
Vhold vctrl 0 {vlock}
Hsense sense 0 Vhold 1

.control
set filetype=ascii
op
let idle_na = i(Vhold)*1e9
let source_ua = v(steered_up)*1e6
let sink_ua = v(steered_dn)*1e6
let pgate_v = v(pgate)
let dummy_mv = (v(dummy)-v(vctrl))*1e3
print idle_na source_ua sink_ua pgate_v dummy_mv
noise v(sense) Vdd dec 5 1k 10g 1
setplot noise1
write pump_idle.raw
setplot const
destroy all
noise v(steered_up, steered_dn) Vdd dec 5 1k 100g 1
setplot noise1
write pump_steered.raw
setplot const
destroy all
noise v(dummy, vctrl) Vdd dec 5 1k 10g 1
setplot noise1
write pump_offset.raw
setplot const
echo run_done = 1
.endc
.end
