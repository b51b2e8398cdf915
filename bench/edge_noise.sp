edge noise of the reference buffer and the delay line output
* needs header.spice, cells.spice, kit_cells.spice and params.spice in the run folder
.include header.spice
.include cells.spice
.include kit_cells.spice
.include params.spice

Vdd vdd 0 dc {vdd} ac 0
Vlogic vlogic 0 {vdd}

* reference chain as in the core deck, input low so that the last inverter pulls up
Vref ref_in 0 0
Xref1 0 vlogic ref_in ref_b INVx2_ASAP7_75t_R
Xref2 0 vlogic ref_b ref INVx4_ASAP7_75t_R

* lz_dtc with its input at mid supply has no operating point, so it takes
* its input from a second chain at a rail and the held ref node lacks its load
Xline1 0 vlogic ref_in line_b INVx2_ASAP7_75t_R
Xline2 0 vlogic line_b line INVx4_ASAP7_75t_R

* delay line at the code of the lock point
Vd0 d0_b 0 {d0_in}
Vd1 d1_b 0 {d1_in}
Vd2 d2_b 0 {d2_in}
Vd3 d3_b 0 {d3_in}
Vd4 d4_b 0 {d4_in}
Vd5 d5_b 0 {d5_in}
Vd6 d6_b 0 {d6_in}
Vd7 d7_b 0 {d7_in}
Vd8 d8_b 0 {d8_in}
Xd0 0 vlogic d0_b d0 INVx1_ASAP7_75t_R
Xd1 0 vlogic d1_b d1 INVx1_ASAP7_75t_R
Xd2 0 vlogic d2_b d2 INVx1_ASAP7_75t_R
Xd3 0 vlogic d3_b d3 INVx1_ASAP7_75t_R
Xd4 0 vlogic d4_b d4 INVx1_ASAP7_75t_R
Xd5 0 vlogic d5_b d5 INVx1_ASAP7_75t_R
Xd6 0 vlogic d6_b d6 INVx1_ASAP7_75t_R
Xd7 0 vlogic d7_b d7 INVx1_ASAP7_75t_R
Xd8 0 vlogic d8_b d8 INVx1_ASAP7_75t_R
xdtc vdd 0 line d0 d1 d2 d3 d4 d5 d6 d7 d8 ref_d lz_dtc
Cw_ref_d ref_d 0 {0.15f*cap_scale}

* both outputs held at mid supply, as an edge crosses it. the holding
* current is the drive and its noise, the admittance at 10 ghz the load
Vf_ref ref 0 dc {vdd/2} ac 1
Vf_refd ref_d 0 dc {vdd/2} ac 0
Hs_ref s_ref 0 Vf_ref 1
Hs_refd s_refd 0 Vf_refd 1

.control
set filetype=ascii
op
let drive_ref = abs(i(Vf_ref))
let drive_refd = abs(i(Vf_refd))
print drive_ref drive_refd
ac lin 1 10g 10g
let load_ref = abs(imag(i(Vf_ref)))/(2*pi*10g)
print load_ref
alter Vf_ref acmag=0
alter Vf_refd acmag=1
ac lin 1 10g 10g
let load_refd = abs(imag(i(Vf_refd)))/(2*pi*10g)
print load_refd
destroy all
noise v(s_ref) Vdd dec 5 1k 10g 1
setplot noise1
write noise_ref.raw
setplot const
destroy all
noise v(s_refd) Vdd dec 5 1k 10g 1
setplot noise1
write noise_refd.raw
setplot const
echo run_done = 1
.endc
.end
