vco slow input, lz_track transconductance and hold leakage at operating points
* needs header.spice, cells.spice, kit_cells.spice and params.spice in the run folder
.include header.spice
.include cells.spice
.include kit_cells.spice
.include params.spice

* supplies, the logic drivers on their own
Vcore vcore 0 {vdd}
Vlogic vlogic 0 {vdd}

* track high and low and enable high, each through a kit inverter
Vtrack_b track_b 0 0
Xtrack 0 vlogic track_b track INVx1_ASAP7_75t_R
Vhold_b hold_b 0 {vdd}
Xhold 0 vlogic hold_b hold INVx1_ASAP7_75t_R
Venable_b enable_b 0 0
Xenable 0 vlogic enable_b enable INVx1_ASAP7_75t_R

* the pump reference and vmid from lz_bias
Xbias vcore 0 enable nbias vmid lz_bias

* one copy of lz_track a point, its output held at a slow level and vctrl
* at vmid or vmid +- step; the current in each vslow source is the output
Vc_low_minus c_low_minus 0 {vdd/2-step}
Vs_low_minus s_low_minus 0 {slow_low}
X_low_minus vcore 0 c_low_minus vmid nbias track enable s_low_minus lz_track
Vc_low_zero c_low_zero 0 {vdd/2}
Vs_low_zero s_low_zero 0 {slow_low}
X_low_zero vcore 0 c_low_zero vmid nbias track enable s_low_zero lz_track
Vc_low_plus c_low_plus 0 {vdd/2+step}
Vs_low_plus s_low_plus 0 {slow_low}
X_low_plus vcore 0 c_low_plus vmid nbias track enable s_low_plus lz_track
Vc_mid_minus c_mid_minus 0 {vdd/2-step}
Vs_mid_minus s_mid_minus 0 {vdd/2}
X_mid_minus vcore 0 c_mid_minus vmid nbias track enable s_mid_minus lz_track
Vc_mid_zero c_mid_zero 0 {vdd/2}
Vs_mid_zero s_mid_zero 0 {vdd/2}
X_mid_zero vcore 0 c_mid_zero vmid nbias track enable s_mid_zero lz_track
Vc_mid_plus c_mid_plus 0 {vdd/2+step}
Vs_mid_plus s_mid_plus 0 {vdd/2}
X_mid_plus vcore 0 c_mid_plus vmid nbias track enable s_mid_plus lz_track
Vc_high_minus c_high_minus 0 {vdd/2-step}
Vs_high_minus s_high_minus 0 {slow_high}
X_high_minus vcore 0 c_high_minus vmid nbias track enable s_high_minus lz_track
Vc_high_zero c_high_zero 0 {vdd/2}
Vs_high_zero s_high_zero 0 {slow_high}
X_high_zero vcore 0 c_high_zero vmid nbias track enable s_high_zero lz_track
Vc_high_plus c_high_plus 0 {vdd/2+step}
Vs_high_plus s_high_plus 0 {slow_high}
X_high_plus vcore 0 c_high_plus vmid nbias track enable s_high_plus lz_track
Vc_hold_low c_hold_low 0 {vdd/2+step}
Vs_hold_low s_hold_low 0 {slow_low}
X_hold_low vcore 0 c_hold_low vmid nbias hold enable s_hold_low lz_track
Vc_hold_high c_hold_high 0 {vdd/2-step}
Vs_hold_high s_hold_high 0 {slow_high}
X_hold_high vcore 0 c_hold_high vmid nbias hold enable s_hold_high lz_track

.control
op
echo low_minus = $&i(Vs_low_minus)
echo low_zero = $&i(Vs_low_zero)
echo low_plus = $&i(Vs_low_plus)
echo mid_minus = $&i(Vs_mid_minus)
echo mid_zero = $&i(Vs_mid_zero)
echo mid_plus = $&i(Vs_mid_plus)
echo high_minus = $&i(Vs_high_minus)
echo high_zero = $&i(Vs_high_zero)
echo high_plus = $&i(Vs_high_plus)
echo hold_low = $&i(Vs_hold_low)
echo hold_high = $&i(Vs_hold_high)
let mid = v(vmid)
echo vmid = $&mid
echo run_done = 1
.endc
.end
