ring impulse sensitivity
* needs header.spice, cells.spice, kit_cells.spice, ring_probe.spice and params.spice in the run folder
.include header.spice
.include cells.spice
.include kit_cells.spice
.include ring_probe.spice
.include params.spice

* supplies, the enable driver on its own
Vvco vvco 0 {vdd}
Vbuf vbuf 0 {vdd}
Vbench vbench 0 {vdd}
Vlogic vlogic 0 {vdd}
Vtune vtune 0 {tuning}
Vslow vslow 0 {vdd/2}

* enable and band bits through kit inverters
Ven enable_b 0 pwl(0 {vdd} 20p {vdd} 40p 0)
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
Cw_band0 band0 0 {0.15f*cap_scale}
Cw_band1 band1 0 {0.15f*cap_scale}
Cw_band2 band2 0 {0.15f*cap_scale}
Cw_band3 band3 0 {0.15f*cap_scale}
Cw_band4 band4 0 {0.15f*cap_scale}
Cw_band5 band5 0 {0.15f*cap_scale}

* ring with its loads, divide by 10
Xvco vvco 0 vtune vslow band0 band1 band2 band3 band4 band5 enable out n1 n2 n3 vbp vbn lz_vco_probe
Cw_out out 0 {0.15f*cap_scale}
Vmodsel0 modsel0_b 0 {vdd}
Vmodsel1 modsel1_b 0 0
Vmodsel2 modsel2_b 0 {vdd}
Xmodsel0 0 vbench modsel0_b modsel0 INVx1_ASAP7_75t_R
Xmodsel1 0 vbench modsel1_b modsel1 INVx1_ASAP7_75t_R
Xmodsel2 0 vbench modsel2_b modsel2 INVx1_ASAP7_75t_R
Cw_modsel0 modsel0 0 {0.15f*cap_scale}
Cw_modsel1 modsel1 0 {0.15f*cap_scale}
Cw_modsel2 modsel2 0 {0.15f*cap_scale}
Xdiv vbench 0 out modsel0 modsel1 modsel2 div lz_mmd
Xbuf vbuf 0 out clk_out lz_outbuf
Ctrunk clk_out 0 {200f*cap_scale}

* charge kicks, each node in its own window, one phase step further per kick.
* the kicks alternate in sign, so the kicked run stays within one shift of the
* run without kicks and every kick meets the same divider state in both
Ikick_n1 0 n1 pulse(0 {kick*ring_charge/kick_width} {kick_start} 0.5p 0.5p {kick_width-0.5p} {2*kick_spacing} {kicks/2})
Ikick_n1_back 0 n1 pulse(0 {-kick*ring_charge/kick_width} {kick_start+kick_spacing} 0.5p 0.5p {kick_width-0.5p} {2*kick_spacing} {kicks/2})
Ikick_vbp 0 vbp pulse(0 {kick*bias_charge/kick_width} {kick_start+kicks*kick_spacing} 0.5p 0.5p {kick_width-0.5p} {2*kick_spacing} {kicks/2})
Ikick_vbp_back 0 vbp pulse(0 {-kick*bias_charge/kick_width} {kick_start+kicks*kick_spacing+kick_spacing} 0.5p 0.5p {kick_width-0.5p} {2*kick_spacing} {kicks/2})
Ikick_n2 0 n2 pulse(0 {kick*ring_charge/kick_width} {kick_start+2*kicks*kick_spacing} 0.5p 0.5p {kick_width-0.5p} {2*kick_spacing} {kicks/2})
Ikick_n2_back 0 n2 pulse(0 {-kick*ring_charge/kick_width} {kick_start+2*kicks*kick_spacing+kick_spacing} 0.5p 0.5p {kick_width-0.5p} {2*kick_spacing} {kicks/2})
Ikick_n3 0 n3 pulse(0 {kick*ring_charge/kick_width} {kick_start+3*kicks*kick_spacing} 0.5p 0.5p {kick_width-0.5p} {2*kick_spacing} {kicks/2})
Ikick_n3_back 0 n3 pulse(0 {-kick*ring_charge/kick_width} {kick_start+3*kicks*kick_spacing+kick_spacing} 0.5p 0.5p {kick_width-0.5p} {2*kick_spacing} {kicks/2})
Ikick_vbn 0 vbn pulse(0 {kick*bias_charge/kick_width} {kick_start+4*kicks*kick_spacing} 0.5p 0.5p {kick_width-0.5p} {2*kick_spacing} {kicks/2})
Ikick_vbn_back 0 vbn pulse(0 {-kick*bias_charge/kick_width} {kick_start+4*kicks*kick_spacing+kick_spacing} 0.5p 0.5p {kick_width-0.5p} {2*kick_spacing} {kicks/2})

.options reltol=1e-4
.tran 1p {stop} 0 {step} uic
.control
run
wrdata ring_isf.data v(n1) v(n2) v(n3) v(out) v(vbp) v(vbn)
echo run_done = 1
.endc
.end
