vco supply current with enable low
* needs header.spice, cells.spice, kit_cells.spice and params.spice in the run folder
.include header.spice
.include cells.spice
.include kit_cells.spice
.include params.spice

Vvco vvco 0 {vdd}
Vbench vbench 0 {vdd}
Vtune vtune 0 {vdd/2}
Vslow vslow 0 {vdd/2}

* every band bit and enable low through kit inverters
Xband0 0 vbench vbench band0 INVx1_ASAP7_75t_R
Xband1 0 vbench vbench band1 INVx1_ASAP7_75t_R
Xband2 0 vbench vbench band2 INVx1_ASAP7_75t_R
Xband3 0 vbench vbench band3 INVx1_ASAP7_75t_R
Xband4 0 vbench vbench band4 INVx1_ASAP7_75t_R
Xband5 0 vbench vbench band5 INVx1_ASAP7_75t_R
Xen 0 vbench vbench enable INVx1_ASAP7_75t_R

* lz_mmd has no operating point with its clock parked, a kit inverter of
* similar input load stands in for it
Xvco vvco 0 vtune vslow band0 band1 band2 band3 band4 band5 enable out lz_vco
Xdiv 0 vbench out div INVx3_ASAP7_75t_R

.control
op
let off = -i(Vvco)
print off
echo run_done = 1
.endc
.end
