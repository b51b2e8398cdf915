filter noise at the tuning input
* needs header.spice, cells.spice, kit_cells.spice and params.spice in the run folder
.include header.spice
.include cells.spice
.include kit_cells.spice
.include params.spice

Vdd vdd 0 dc {vdd} ac 1
Vlogic vlogic 0 {vdd}
Vmid vmid 0 {vdd/2}

* preset low through a kit inverter
Vpreset preset_b 0 {vdd}
Xpreset 0 vlogic preset_b preset INVx1_ASAP7_75t_R

xlf vdd 0 vctrl vtune preset vmid lz_lf

* the locked loop holds vctrl at its lock voltage only at dc. 1 gohm places
* that hold near 3 hz, far below the band, and its own noise is left out
Vlock lock 0 {vlock}
Rhold lock vctrl 1g

.control
set filetype=ascii
op
noise v(vtune) Vdd dec 5 1k 10g 1
setplot noise1
write filter_noise.raw
setplot const
echo run_done = 1
.endc
.end
