ring noise at a frozen point of its cycle
* needs header.spice, cells.spice, kit_cells.spice, ring_probe.spice, params.spice and solver.spice in the run folder
.include header.spice
.include cells.spice
.include kit_cells.spice
.include ring_probe.spice
.include params.spice

Vvco vvco 0 dc {vdd} ac 1
Vbuf vbuf 0 {vdd}
Vbench vbench 0 {vdd}
Vlogic vlogic 0 {vdd}
Vtune vtune 0 {tuning}
Vslow vslow 0 {vdd/2}

Ven enable_b 0 0
Xen 0 vlogic enable_b enable_d INVx2_ASAP7_75t_R
Ren enable_d enable 100
Cw_enable enable 0 {0.15f*cap_scale}
Vband0 band0_b 0 {band0_in}
Vband1 band1_b 0 {band1_in}
Vband2 band2_b 0 {band2_in}
Vband3 band3_b 0 {band3_in}
Vband4 band4_b 0 {band4_in}
Vband5 band5_b 0 {band5_in}
Xband0 0 vbench band0_b band0 INVx1_ASAP7_75t_R
Xband1 0 vbench band1_b band1 INVx1_ASAP7_75t_R
Xband2 0 vbench band2_b band2 INVx1_ASAP7_75t_R
Xband3 0 vbench band3_b band3 INVx1_ASAP7_75t_R
Xband4 0 vbench band4_b band4 INVx1_ASAP7_75t_R
Xband5 0 vbench band5_b band5 INVx1_ASAP7_75t_R

* the divider is left off, its devices touch none of the frozen nodes
Xvco vvco 0 vtune vslow band0 band1 band2 band3 band4 band5 enable out n1 n2 n3 vbp vbn lz_vco_probe
Xbuf vbuf 0 out clk_out lz_outbuf
Ctrunk clk_out 0 {200f*cap_scale}

* ring and bias nodes held where the transient had them at this phase,
* the current each holding source takes is the node's noise current
Vf_n1 n1 0 {v_n1}
Vf_n2 n2 0 {v_n2}
Vf_n3 n3 0 {v_n3}
Vf_vbp vbp 0 {v_vbp}
Vf_vbn vbn 0 {v_vbn}
Hs_n1 s_n1 0 Vf_n1 1
Hs_n2 s_n2 0 Vf_n2 1
Hs_n3 s_n3 0 Vf_n3 1
Hs_vbp s_vbp 0 Vf_vbp 1
Hs_vbn s_vbn 0 Vf_vbn 1

* newton can miss the operating point of a frozen point, or settle on a
* solution of the device models far outside the rails, depending on its path
* (doc/failures/model-jitter-ring-noise-stop.md). 10 gohm from every node to
* ground moves no node by more than a few millivolts and its noise lies six
* decades under the ring's. solver.spice holds the options of the path that
* this run takes, and the measurement checks the operating point it found
.options rshunt=1e10
.include solver.spice

.control
set filetype=ascii
op
write ring_op.raw
noise v(s_n1) Vvco dec 3 10k 1g 1
setplot noise1
write noise_n1.raw
setplot const
destroy all
noise v(s_n2) Vvco dec 3 10k 1g 1
setplot noise1
write noise_n2.raw
setplot const
destroy all
noise v(s_n3) Vvco dec 3 10k 1g 1
setplot noise1
write noise_n3.raw
setplot const
destroy all
noise v(s_vbp) Vvco dec 3 10k 1g 1
setplot noise1
write noise_vbp.raw
setplot const
destroy all
noise v(s_vbn) Vvco dec 3 10k 1g 1
setplot noise1
write noise_vbn.raw
setplot const
destroy all
echo run_done = 1
.endc
.end
