# lz_dtc: INL over 2 ps with threshold mismatch

## Seen

The DTC mismatch runs put a 10 mV sigma threshold offset on all 143 devices of lz_dtc, with each instance of lz_dtc_stage and lz_dtc_latch given its own offsets, and ran the dtc testbench at the loop's timing on the schematic. Over seeds 1 to 6 the INL was 3.2 to 9.2 ps at tt, 8.1 to 15.4 ps at ss_hot (codes up to 212) and 1.6 to 4.5 ps at ff_cold. The nominal block gives 1.3 ps at tt, and the budget is 2 ps. Seed 1 at tt gave 3.14 ps on the fine time step and 3.20 ps on the coarse one.

The largest errors sit at the segment boundaries. In seed 2 at tt the step from 255 to 256 went backwards by 11.7 ps, and the fitted segment offsets spread from −6.4 to +8.3 ps. The fine bit d5 was off its share by 2 to 3 ps in three seeds.

The runs of mismatch.dtc_seeds built from stage delays (schematic, model bench form) give the same spread: seeds 1 to 4 at 3.0 to 9.2 ps at tt and 8.0 to 15.5 ps at ss_hot, seed 2 the worst at both.

## Cause

A boundary step sets one coarse segment against the 63 fine steps below it, and each coarse segment is carried by single stages. The boundary trace (`python -m lizendo.mismatch --limit CODE --trace 2`, schematic, each boundary split into the share of every stage of the line, seed 2 against the block without mismatch) puts the whole error into two stages:

| corner | boundary | step without mismatch | step with seed 2 | stage 6 (carries d6) | stage 7 (receives c6) | fine stages |
|---|---|---|---|---|---|---|
| tt | 63 to 64 | 2.75 ps | 9.32 ps | +4.00 ps | +2.33 ps | +0.76 ps |
| tt | 255 to 256 | 1.00 ps | −11.23 ps | stage 7 −6.90 ps, stage 11 −2.93 ps, stage 12 −1.88 ps | | |
| ss_hot | 63 to 64 | 6.26 ps | 19.37 ps | +7.59 ps | +5.13 ps | +1.36 ps |
| ss_hot | 191 to 192 | 6.70 ps | 19.84 ps | +7.59 ps | +5.16 ps | +1.36 ps |

Stage 6 is one inverter pair of two fins charging 13.5 fF through its switch, and its devices carry +18.7 and −10.5 mV (input inverter) and +9.7 and −9.6 mV (driver) in seed 2. Its loaded delay, about 138 ps at ss_hot, moves by 7.6 ps. The next stage adds almost as much again: the loaded node c6 rises slowly, at about 5 mV/ps at ss_hot, so a shift of the trip point of stage 7's input inverter (−19.7 and +9.0 mV on its devices) turns into 0.2 ps a mV. Neither averages over more stages, because every segment of d6 and d7 lives in one or two stages, and the fine stages that the boundary step sets them against have their own offsets.

## Fix

None in the block. The logic keeps one code for each accumulator value and adapts it on early, so static INL cancels at the codes in use (review W5). The model takes the segment offsets and fine bit errors of the seed with the largest INL at its corner (mismatch.dtc_seeds, fit_segmented_delay_line), so the spur and residue rows see this nonlinearity.
