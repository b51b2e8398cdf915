# DTC residue at tt from a gap at a coarse boundary

## Seen

The dtc_residue row gave 2.64 ps at tt in the model bench, against 2 ps, while ss_hot and ff_cold passed. A cold start run alone reproduced it: the model at tt with nominal block parameters, the segmented delay line of lz_dtc seed 2 (INL 9.08 ps, the largest of seeds 1 to 4) and no detector seed gave a residue after the code table of 2.60 ps at 5.1 GHz and 0.83 ps at 6.3 GHz (2.95 and 0.23 ps after calibration). Both channels locked after 21.89 µs with G within 0.5 % of the fitted gain.

Over the last 500 cycles at 5.1 GHz four accumulator values held one code each, within 0.02 ps from cycle to cycle. The fifth, acc = 2, changed its code every seven fractional periods between two codes whose errors lay 9.4 ps apart, and its average sat about 1.6 ps below the others. The sense trim showed the zone widening from 3 to 7 trim steps over the first 1250 cycles of locked and the entry still reversing after that.

## Cause

A gap in the delay line. On seed 2 at tt the step from code 63 to 64 is 9.36 ps against a mean step of 1.17 ps. The ideal delay of acc = 2 at 5.1 GHz lies 78.43 ps above the anchor's edge, between code 63 (71.05 ps, 7.38 ps short) and code 64 (80.41 ps, 1.98 ps long), so no code holds it and the entry steps across the gap. The zone, at most 3.5 ps wide, cannot contain either code. Neither the zone dither, the settling of the table nor the measurement is the cause: every other entry rests inside its zone, and at 6.3 GHz no ideal delay of seed 2 lies in a step longer than 1.2 ps.

The gaps come from lz_dtc's threshold mismatch (doc/failures/dtc-mismatch-inl.md). Against the nominal block the boundary steps of seeds 1 to 4 at tt moved by −12.2 to +15.8 ps, about 6 DTC steps rms, with seed 3 opening 15.9 ps at code 128. Over the 20 fractional channels, 3 to 10 ideal delays of each seed lie in a step longer than two DTC steps at tt, and up to 12 at ss_hot. An overlap of the coarse segments that closes such gaps at 3 sigma would take about 19 steps from each of the seven segments, which leaves about 240 ps of range at ff_cold against the 275 ps row. A switch between the load capacitor and ground, tried at tt, cut the spread only from about 6 to 5 steps (doc/failures/dtc-bottom-plate-switch.md).

## Fix

lz_ctrl lifts the locked table by 8 codes, the anchor included, when an entry still reverses once the zone is a trim step wider than the computed width. Every ideal delay then moves 8 DTC steps along the line and off the gap (doc/lz_ctrl.md, Gaps). The logic bench holds this with table_gap_tt_5100, _high and _wide.

The residue after the code table, from cold starts run alone (nominal block parameters, no detector seed, model with lz_ctrl through d_cosim), before the lift and with it:

| corner | seed, INL | channel | without the lift | with the lift |
|---|---|---|---|---|
| tt | 2, 9.08 ps (worst) | 5.1 GHz | 2.60 ps | 0.76 ps, one lift |
| tt | 2, 9.08 ps (worst) | 6.3 GHz | 0.83 ps | 0.83 ps |
| ss_hot | 2, 15.54 ps (worst) | 5.1 and 6.3 GHz | 0.93 and 1.01 ps | 0.93 and 1.01 ps |
| ff_cold | 2, 4.38 ps (worst) | 5.1 and 6.3 GHz | 0.70 and 0.52 ps | 0.70 and 0.52 ps |
| tt | 3, 7.89 ps | 5.1 and 5.3 GHz | | 0.73 and 1.04 ps |
| ss_hot | 2, 15.54 ps | 5.4 and 6.2 GHz | | 1.80 and 0.91 ps |
| ff_cold | 3, 3.58 ps | 5.1 and 4.9 GHz | | 0.59 and 0.59 ps |

The whole model bench with the lift (`LIZENDO_CORNER=C python -m lizendo.bench model`, one corner at a time) gave:

| corner | DTC seed, INL | detector seed, offset | 5.1 GHz | 6.3 GHz | residue_pp_ps | bench_cpu_s |
|---|---|---|---|---|---|---|
| tt | 2, 9.08 ps | 3, −1.05 ps | 0.83 ps (3.13 ps after calibration) | 0.82 ps | 0.83 ps | 931 |
| ss_hot | 2, 15.54 ps | 2, −2.72 ps | 0.93 ps | 1.02 ps | 1.02 ps | 884 |
| ff_cold | 2, 4.38 ps | 4, +1.08 ps | 0.26 ps | 0.41 ps | 0.41 ps | 1400 |

At tt the table was lifted once, about 650 cycles after locked.

At ss_hot and 5.4 GHz an ideal delay lies in the 19.4 ps step at code 64, and the residue after calibration was 9.78 ps. The 1.80 ps left after the table lies within the zone, which ended 6 trim steps (3 ps) wide for the ss_hot DTC step of 2.15 ps, and no entry was moving.

Over every fractional channel, the logic testbench's survey (`vvp` of tb/lz_ctrl_tb.sv with +survey=CORNER +survey_seed=3 and +survey_inl of 9 ps at tt and 15 ps at ss_hot, zero-delay RTL around the behavioural loop, each start into acquire with G 10 % off the fitted gain) gave the peak-to-peak error over 2048 cycles once settled:

| corner | without the lift | with the lift |
|---|---|---|
| tt, 9 ps pattern | 0.33 to 1.40 ps on 17 channels, 10.93, 8.61 and 2.96 ps at 5.1, 5.2 and 5.3 GHz | 0.33 to 1.40 ps on every channel |
| ss_hot, 15 ps pattern | 0.69 to 3.08 ps on 12 channels, 24.8 ps on eight | 0.65 to 2.61 ps on every channel, over 2 ps on six |

At ss_hot what is left over 2 ps lies within the zone (2.5 to 3.0 ps), which must cover one DTC step of 2.14 ps there, so those six channels are set by the zone and not by a gap.
