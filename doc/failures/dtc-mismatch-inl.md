# lz_dtc: INL over 2 ps with threshold mismatch

## Seen

The DTC mismatch runs put a 10 mV sigma threshold offset on all 143 devices of lz_dtc, with each instance of lz_dtc_stage and lz_dtc_latch given its own offsets, and ran the dtc testbench at the loop's timing on the schematic. Over seeds 1 to 6 the INL was 3.2 to 9.2 ps at tt, 8.1 to 15.4 ps at ss_hot (codes up to 212) and 1.6 to 4.5 ps at ff_cold. The nominal block gives 1.3 ps at tt, and the budget is 2 ps. Seed 1 at tt gave 3.14 ps on the fine time step and 3.20 ps on the coarse one.

The largest errors sit at the segment boundaries. In seed 2 at tt the step from 255 to 256 went backwards by 11.7 ps, and the fitted segment offsets spread from −6.4 to +8.3 ps. The fine bit d5 was off its share by 2 to 3 ps in three seeds.

## Cause

Not traced yet. A coarse segment is worth about 75 ps at tt and 140 ps at ss_hot, so an error of a few percent in one coarse stage's delay already gives several picoseconds. The coarse segments carry no trim, and the LMS corrects the gain alone.

## Fix

None in the block yet. The model carries the segment offsets and fine bit errors of the seed with the largest INL (fit_segmented_delay_line), so the spur row sees this nonlinearity. At 6.3 GHz and tt, seed 2 added about −66 dBc at 100 MHz to the model's spur (model/README.md).
