vco supply paths, the enable and band driver supplies stepped in one transient
* needs header.spice, cells.spice, kit_cells.spice and params.spice in the run folder
.include header.spice
.include cells.spice
.include kit_cells.spice
.include params.spice

* supplies; the enable and band drivers have their own, stepped below
Vvco vvco 0 {vdd}
Vbuf vbuf 0 {vdd}
Vbench vbench 0 {vdd}
Vtune vtune 0 {tuning}
Vslow vslow 0 {vdd/2}

* band fixed through kit inverters
Vband0 band0_b 0 {band0_in}
Vband1 band1_b 0 {band1_in}
Vband2 band2_b 0 {band2_in}
Vband3 band3_b 0 {band3_in}
Vband4 band4_b 0 {band4_in}
Vband5 band5_b 0 {band5_in}
Xband0 0 vband band0_b band0 INVx1_ASAP7_75t_R
Xband1 0 vband band1_b band1 INVx1_ASAP7_75t_R
Xband2 0 vband band2_b band2 INVx1_ASAP7_75t_R
Xband3 0 vband band3_b band3 INVx1_ASAP7_75t_R
Xband4 0 vband band4_b band4 INVx1_ASAP7_75t_R
Xband5 0 vband band5_b band5 INVx1_ASAP7_75t_R
Cw_band0 band0 0 {0.15f*cap_scale}
Cw_band1 band1 0 {0.15f*cap_scale}
Cw_band2 band2 0 {0.15f*cap_scale}
Cw_band3 band3 0 {0.15f*cap_scale}
Cw_band4 band4 0 {0.15f*cap_scale}
Cw_band5 band5 0 {0.15f*cap_scale}

* enable rises through a kit inverter once the run has begun
Ven enable_b 0 pwl(0 {vdd} 20p {vdd} 40p 0)
Xen 0 vlogic enable_b enable_d INVx2_ASAP7_75t_R
Ren enable_d enable 100
Cw_enable enable 0 {0.15f*cap_scale}

* ring with its loads. of lz_mmd the ring drives only its input cell, which
* divides by 2 with s0 low as it does at modsel 0. the cell's output carries
* the gates of lz_mmd that it clocks (six nmos and six pmos fins) and its s0
* driver is lz_mmd's own. the rest of the divider cost half the devices of
* the deck and moved no band by more than 0.1 % (doc/failures/vco-bench-cpu.md)
Xvco vvco 0 vtune vslow band0 band1 band2 band3 band4 band5 enable out lz_vco wire={wire}
Cw_out out 0 {0.15f*wire*cap_scale}
Xs0 vbench 0 vbench s0 lz_mmd_inv fin_n=1 fin_p=1
Cw_s0 s0 0 {0.15f*cap_scale}
Xdiv vbench 0 out s0 q1_0 lz_mmd_input
Nclocked_n 0 q1_0 0 0 nmos_rvt l=20n nfin=6 $ clocked nmos of x1a, x1b and xs0 in lz_mmd
Nclocked_p vbench q1_0 vbench vbench pmos_rvt l=20n nfin=6 $ clocked pmos of the same flops
Xbuf vbuf 0 out clk_out lz_outbuf
Ctrunk clk_out 0 {200f*cap_scale}

* step counter, clocked by the ring and released at its eighth rising edge.
* a mod-3 prescaler moves the step every third ring period; a ripple counter
* counts and a register takes its bits one period later, so every bit of the
* step index changes at once
Aring [out] [ring_d] ring_adc
.model ring_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Anone none code_low
.model code_low d_pulldown
Aone one code_high
.model code_high d_pullup
Astart0 one ring_d none none start0 start0_b code_tff
Astart1 one start0_b none none start1 start1_b code_tff
Astart2 one start1_b none none start2 start2_b code_tff
Ago one start2_b none none go hold code_dff
Anor [tick0 tick1] tick0_d code_nor
.model code_nor d_nor(rise_delay=1p fall_delay=1p)
Atick0 tick0_d ring_d none hold tick0 tick0_b code_dff
Atick1 tick0 ring_d none hold tick1 tick1_b code_dff
Acount0 one tick1 none hold count0 count0_b code_tff
Acount1 one count0_b none hold count1 count1_b code_tff
Acount2 one count1_b none hold count2 count2_b code_tff
Acount3 one count2_b none hold count3 count3_b code_tff
Acount4 one count3_b none hold count4 count4_b code_tff
Acount5 one count4_b none hold count5 count5_b code_tff
Acount6 one count5_b none hold count6 count6_b code_tff
Acode0 count0 tick1_b none hold code0 code0_b code_dff
Acode1 count1 tick1_b none hold code1 code1_b code_dff
Acode2 count2 tick1_b none hold code2 code2_b code_dff
Acode3 count3 tick1_b none hold code3 code3_b code_dff
Acode4 count4 tick1_b none hold code4 code4_b code_dff
Acode5 count5 tick1_b none hold code5 code5_b code_dff
Acode6 count6 tick1_b none hold code6 code6_b code_dff
.model code_dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model code_tff d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

* each supply level holds four steps: nominal, the enable driver's supply
* up and down, then the band drivers' supply up and down
Aindex [code0 code1 code2 code3 code4 code5 code6] [index0 index1 index2 index3 index4 index5 index6] index_dac
.model index_dac dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
Bindex index 0 v=v(index0)+2*v(index1)+4*v(index2)+8*v(index3)+16*v(index4)+32*v(index5)+64*v(index6)
Blogic vlogic 0 v={vdd}+{logic_step}*(max(min(2*v(index)-7,1),0)-2*max(min(2*v(index)-15,1),0)+max(min(2*v(index)-23,1),0))
Bdone done 0 v=v(index)-19.5
Bband vband 0 v={vdd}+{logic_step}*(max(min(2*v(index)-23,1),0)-2*max(min(2*v(index)-31,1),0)+max(min(2*v(index)-39,1),0))

* stop is only a bound; the run ends after the last level
.tran 1p {stop} 0 {step} uic
.control
stop when v(done) > 0
run
wrdata vco_supply.data v(out) v(clk_out) v(index) i(Vvco) i(Vbuf)
echo run_done = 1
.endc
.end
