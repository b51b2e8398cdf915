lz_vco and lz_mmd running free at a fixed vtune, loaded as in lz_core
* needs header.spice, cells.spice, kit_cells.spice and params.spice in the run folder
.include header.spice
.include cells.spice
.include kit_cells.spice
.include params.spice

* the ring, divider and output buffer keep the names they have inside lz_core, so that their
* node voltages serve as initial values of the transistor deck
.subckt lz_ring_free vdd vss vset band0 band1 band2 band3 band4 band5 modsel0 modsel1 modsel2
+ enable div clk_out vslow wire=1 r3=1k c3=1p
xvco vdd vss vtune vslow band0 band1 band2 band3 band4 band5 enable ring lz_vco wire={wire}
xmmd vdd vss ring modsel0 modsel1 modsel2 div lz_mmd
xout vdd vss ring clk_out lz_outbuf

* lz_pfd is the divider's load, held in reset with its reference input low
xpfd vdd vss vss div vdd up upb dn dnb early vss vss vss vss vdd lz_pfd

* vtune behind r3 and c3 of lz_lf, so that the ring's kick on it is as in the loop
R3 vset vtune {r3*res_scale}
C3 vtune vss {c3*cap_scale}

Cw_ring ring vss {0.15f*wire*cap_scale}
Cw_vtune vtune vss {0.15f*cap_scale}
Cw_up up vss {0.15f*cap_scale}
Cw_upb upb vss {0.15f*cap_scale}
Cw_dn dn vss {0.15f*cap_scale}
Cw_dnb dnb vss {0.15f*cap_scale}
.ends lz_ring_free

vdd_core vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
vset vset 0 {vtune}
* the slow input holds at its reset value while track is low, as in every loop run
vslow vslow 0 {vdd/2}

* logic levels through kit inverters on their own supply, enable rising after the start
vband0 band0_n 0 {vdd*(1-band0)}
vband1 band1_n 0 {vdd*(1-band1)}
vband2 band2_n 0 {vdd*(1-band2)}
vband3 band3_n 0 {vdd*(1-band3)}
vband4 band4_n 0 {vdd*(1-band4)}
vband5 band5_n 0 {vdd*(1-band5)}
vmodsel0 modsel0_n 0 {vdd*(1-modsel0)}
vmodsel1 modsel1_n 0 {vdd*(1-modsel1)}
vmodsel2 modsel2_n 0 {vdd*(1-modsel2)}
venable enable_n 0 pwl(0 {vdd} 20p {vdd} 35p 0)
xd_band0 0 vdd_logic band0_n band0 INVx1_ASAP7_75t_R
xd_band1 0 vdd_logic band1_n band1 INVx1_ASAP7_75t_R
xd_band2 0 vdd_logic band2_n band2 INVx1_ASAP7_75t_R
xd_band3 0 vdd_logic band3_n band3 INVx1_ASAP7_75t_R
xd_band4 0 vdd_logic band4_n band4 INVx1_ASAP7_75t_R
xd_band5 0 vdd_logic band5_n band5 INVx1_ASAP7_75t_R
xd_modsel0 0 vdd_logic modsel0_n modsel0 INVx1_ASAP7_75t_R
xd_modsel1 0 vdd_logic modsel1_n modsel1 INVx1_ASAP7_75t_R
xd_modsel2 0 vdd_logic modsel2_n modsel2 INVx1_ASAP7_75t_R
xd_enable 0 vdd_logic enable_n enable INVx1_ASAP7_75t_R

xcore vdd 0 vset band0 band1 band2 band3 band4 band5 modsel0 modsel1 modsel2 enable div clk_out vslow
+ lz_ring_free wire=1 r3={r3} c3={c3}
ctrunk clk_out 0 {200f*cap_scale}
xload_div 0 vdd_logic div div_load INVx1_ASAP7_75t_R

.ic v(vdd)={vdd} v(vdd_logic)={vdd} v(vset)={vtune} v(xcore.vtune)={vtune}
* the loop decks hold xspice devices, under which ngspice sets trtol to 1; the ring's frequency
* follows the step control, so this run takes the same
.options method=trap rshunt=1e12 trtol=1
.tran 1p {stop} 0 {step} uic
.control
set filetype=ascii
run
write free.raw
rusage totiter
echo "run_done = 1"
.endc
.end
