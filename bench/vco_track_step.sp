vco slow input, lz_track reset, integrating, holding and reset again in one transient
* needs header.spice, cells.spice, kit_cells.spice and params.spice in the run folder
.include header.spice
.include cells.spice
.include kit_cells.spice
.include params.spice

* supplies, the logic drivers on their own
Vcore vcore 0 {vdd}
Vlogic vlogic 0 {vdd}

* enable low from t_off to t_release and again from t_reset, track high from t_track to t_hold
Venable_b enable_b 0 pwl(0 0 {t_off} 0 {t_off+20p} {vdd} {t_release} {vdd} {t_release+20p} 0 {t_reset} 0
+ {t_reset+20p} {vdd})
Xenable 0 vlogic enable_b enable INVx1_ASAP7_75t_R

Vtrack_b track_b 0 pwl(0 {vdd} {t_track} {vdd} {t_track+20p} 0 {t_hold} 0 {t_hold+20p} {vdd})
Xtrack 0 vlogic track_b track INVx1_ASAP7_75t_R
Cw_enable enable 0 {0.15f*cap_scale}
Cw_track track 0 {0.15f*cap_scale}

* lz_bias stays enabled on its own driver. Its restart needs gear and a 0.1 ns
* step (doc/failures/bias-operating-point.md), and lz_track sees none of it,
* because vmid comes from the divider either way and the tail is off while
* track is low
Vbias_b bias_b 0 0
Xbias_on 0 vlogic bias_b bias_on INVx1_ASAP7_75t_R

* vctrl held above vmid by step, as the pump holds it in lock
Xbias vcore 0 bias_on nbias vmid lz_bias
Evctrl vbase 0 vmid 0 1
Vstep vctrl vbase {step}
Xtrack_block vcore 0 vctrl vmid nbias track enable vslow lz_track

* a second copy resets from the bottom of the slow range, the first from the top
Xtrack_low vcore 0 vctrl vmid nbias track enable vslow_low lz_track
.ic v(vslow)={vdd-0.1} v(vslow_low)=0.1
Eabove above 0 vslow vmid 1
Ebelow below 0 vmid vslow_low 1

.tran 1n {t_stop}
.meas tran reset_high when v(above)={settled} fall=1
.meas tran reset_low when v(below)={settled} fall=1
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
