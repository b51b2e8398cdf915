vco slow input, lz_track integrating, holding and preset in one transient
* needs header.spice, cells.spice, kit_cells.spice and params.spice in the run folder
.include header.spice
.include cells.spice
.include kit_cells.spice
.include params.spice

* supplies, the logic drivers on their own
Vcore vcore 0 {vdd}
Vlogic vlogic 0 {vdd}
Ven enable 0 {vdd}

* preset until t_release, track from t_release to t_hold, preset again from t_reset
Vpreset_b preset_b 0 pwl(0 0 {t_release} 0 {t_release+20p} {vdd} {t_reset} {vdd} {t_reset+20p} 0)
Xpreset 0 vlogic preset_b preset INVx1_ASAP7_75t_R
Vtrack_b track_b 0 pwl(0 {vdd} {t_release} {vdd} {t_release+20p} 0 {t_hold} 0 {t_hold+20p} {vdd})
Xtrack 0 vlogic track_b track INVx1_ASAP7_75t_R
Cw_preset preset 0 {0.15f*cap_scale}
Cw_track track 0 {0.15f*cap_scale}

* vctrl held above vmid by step, as the pump holds it in lock
Xbias vcore 0 enable nbias vmid lz_bias
Evctrl vbase 0 vmid 0 1
Vstep vctrl vbase {step}
Xtrack_block vcore 0 vctrl vmid nbias track preset vslow lz_track

.tran 1n {t_stop}
.meas tran slow_start find v(vslow) at={t_first}
.meas tran slow_tracked find v(vslow) at={t_hold}
.meas tran slow_held find v(vslow) at={t_reset}
.meas tran slow_reset find v(vslow) at={t_probe}
.meas tran vmid_reset find v(vmid) at={t_probe}
.meas tran vmid_tracked find v(vmid) at={t_hold}
.control
run
echo run_done = 1
.endc
.end
