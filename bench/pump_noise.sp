pump output noise with its bias
* needs header.spice, cells.spice, kit_cells.spice and params.spice in the run folder
.include header.spice
.include cells.spice
.include kit_cells.spice
.include params.spice

Vdd vdd 0 dc {vdd} ac 1
Vlogic vlogic 0 {vdd}

* enable, pump code and steering inputs through kit inverters
Ven enable_b 0 0
Xen 0 vlogic enable_b enable INVx1_ASAP7_75t_R
Vicp0 icp0_b 0 {icp0_in}
Vicp1 icp1_b 0 {icp1_in}
Xicp0 0 vlogic icp0_b icp0 INVx1_ASAP7_75t_R
Xicp1 0 vlogic icp1_b icp1 INVx1_ASAP7_75t_R
Vup up_b 0 {up_in}
Vupb upb_b 0 {upb_in}
Vdn dn_b 0 {dn_in}
Vdnb dnb_b 0 {dnb_in}
Xup 0 vlogic up_b up INVx1_ASAP7_75t_R
Xupb 0 vlogic upb_b upb INVx1_ASAP7_75t_R
Xdn 0 vlogic dn_b dn INVx1_ASAP7_75t_R
Xdnb 0 vlogic dnb_b dnb INVx1_ASAP7_75t_R

xbias vdd 0 enable nbias vmid lz_bias
xcp vdd 0 nbias up upb dn dnb icp0 icp1 vctrl lz_cp
Cw_nbias nbias 0 {0.15f*cap_scale}

* vctrl held at the lock voltage, the holding current is the pump's output noise
Vhold vctrl 0 {vlock}
Hsense sense 0 Vhold 1

.control
set filetype=ascii
op
print i(Vhold)
noise v(sense) Vdd dec 5 1k 10g 1
setplot noise1
write pump_noise.raw
setplot const
echo run_done = 1
.endc
.end
