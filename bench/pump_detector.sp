phase detector and pump on the edges of lz_dtc and lz_mmd
* needs header.spice, cells.spice, kit_cells.spice, edges.spice, initial.spice and params.spice in the run folder
.include header.spice
.include cells.spice
.include kit_cells.spice
.include params.spice
.include edges.spice
.include initial.spice

Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* edges.spice replays ref_d and div as lz_dtc and lz_mmd drove this load in
* a recorded core run, at the error of each cycle, through 50 ohm
Rref_d ref_d_src ref_d 50
Rdiv div_src div 50

xbias vdd 0 vdd nbias vmid lz_bias
xpfd vdd 0 ref_d div preset up upb dn dnb early trim0 trim1 trim2 trim3 trim4 lz_pfd
xcp vdd 0 nbias up upb dn dnb icp0 icp1 out lz_cp
Vout out 0 {vout}

* logic loads and the wire of lz_core
Xload_div 0 vdd_logic div div_load INVx1_ASAP7_75t_R
Xload_early 0 vdd_logic early early_load INVx1_ASAP7_75t_R
Cw_ref_d ref_d 0 {0.15f*cap_scale}
Cw_div div 0 {0.15f*cap_scale}
Cw_up up 0 {0.15f*cap_scale}
Cw_upb upb 0 {0.15f*cap_scale}
Cw_dn dn 0 {0.15f*cap_scale}
Cw_dnb dnb 0 {0.15f*cap_scale}
Cw_out out 0 {0.15f*cap_scale}
Cw_nbias nbias 0 {0.15f*cap_scale}
Cw_vmid vmid 0 {0.15f*cap_scale}

* pump code and trim through the logic's inverters, preset released at {release}
Vicp0 icp0_b 0 {icp0_in}
Vicp1 icp1_b 0 {icp1_in}
Xicp0 0 vdd icp0_b icp0 INVx2_ASAP7_75t_R
Xicp1 0 vdd icp1_b icp1 INVx2_ASAP7_75t_R
Vtrim0 trim0_b 0 {trim0_in}
Vtrim1 trim1_b 0 {trim1_in}
Vtrim2 trim2_b 0 {trim2_in}
Vtrim3 trim3_b 0 {trim3_in}
Vtrim4 trim4_b 0 {trim4_in}
Xtrim0 0 vdd_logic trim0_b trim0 INVx1_ASAP7_75t_R
Xtrim1 0 vdd_logic trim1_b trim1 INVx1_ASAP7_75t_R
Xtrim2 0 vdd_logic trim2_b trim2 INVx1_ASAP7_75t_R
Xtrim3 0 vdd_logic trim3_b trim3 INVx1_ASAP7_75t_R
Xtrim4 0 vdd_logic trim4_b trim4 INVx1_ASAP7_75t_R
Vpreset preset_b 0 pwl(0 0 {release} 0 {release+20p} {vdd})
Xpreset 0 vdd preset_b preset INVx2_ASAP7_75t_R

* lz_bias and lz_cp start at their operating point from initial.spice, the
* flops from zero with preset high
.ic v(vdd)={vdd} v(vdd_logic)={vdd}
* a step set by the truncation error at tight tolerances, up to {step} between edges, gave the
* charge within 0.002 fc and the pulse widths within 0.05 ps of a fixed 0.5 ps step
.options method=trap trtol=0.1 reltol=1e-4
.tran 0.25p {stop} 0 {step} uic

.control
run
wrdata detector.txt v(ref_d) v(div) v(up) v(dn) v(early) v(nbias) i(Vout)
echo run_done = 1
.endc
.end
