# Second tuning input running in every logic bench case

## Seen

A run of the logic testbench with the slow second input of tb/lz_loop_model.sv active in every case (time constant 20 µs, integrating whenever track is high) missed three checks that pass without it. pattern_tt_6300_low settled to a residue of 1.58 ps in a zone of 1.50 ps, table_drift_ss_hot_6300 settled to 2.02 ps against its budget of 2.00 ps, and hop_5500_to_5750_two_bands reached locked 6018 cycles after its write against 6000, with G 0.89 % below the fitted gain instead of 0.39 %. The start field case also read track in the status register, which is expected.

## Cause

Not traced yet. While the integrator recentres vtune, the ring's frequency moves as a ramp that the type-II loop follows with a constant phase offset, which the code table's zone sees as a drift of every edge. A lock that ends off vmid recentres over the first tens of microseconds of locked, which is where the table cases settle.

## Fix

None in the logic yet. The testbench runs the second input only in the drift cases (slow_tau is 0 elsewhere), so the other cases keep their figures. The interaction must be measured again once lz_vco has its second input and its time constant is known, and a track that rises only after the locked table has settled is one option.
