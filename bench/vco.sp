vco band table, every band code in one transient at a fixed vtune
* needs header.spice, cells.spice, kit_cells.spice and params.spice in the run folder
.include header.spice
.include cells.spice
.include kit_cells.spice
.include params.spice

* supplies, the enable and band drivers each on their own
Vvco vvco 0 {vdd}
Vbuf vbuf 0 {vdd}
Vbench vbench 0 {vdd}
Vlogic vlogic 0 {vdd}
Vband vband 0 {vdd}
Vtune vtune 0 {tuning}
Vslow vslow 0 {vdd/2}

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

* band code counter, clocked by the ring and released at its eighth rising
* edge. a two-bit prescaler moves the code every fourth ring period, so the
* first two periods after a step hold the phase kick of the switched bank
* and the last two are measured. a ripple counter counts and a register takes
* its bits two periods later, so the band drivers see every bit change at once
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
Atick0 one ring_d none hold tick0 tick0_b code_tff
Atick1 one tick0_b none hold tick1 tick1_b code_tff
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

* the drivers invert, so they take the complement of each code bit
Abits [code0_b code1_b code2_b code3_b code4_b code5_b] [band0_b band1_b band2_b band3_b band4_b band5_b] band_dac
.model band_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
Adone [code6] [done] done_dac
.model done_dac dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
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

* stop is only a bound; the run ends when the code wraps after band 63
.tran 1p {stop} 0 {step} uic
.control
stop when v(done) > 0.5
run
wrdata vco_table.data v(out) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)
echo run_done = 1
.endc
.end
