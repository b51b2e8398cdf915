# Calibration skipped after a railed first trim search

## Seen

A run by hand of the logic testbench at 6.3 GHz with the tt band table, on a segmented delay line with 9 ps of INL (an earlier pattern of seed 1 with fine-bit errors up to 0.9 ps) and the start gain 10 % below the fitted gain, went from the first trim search straight to locked (states 1, 2, 3, 6, 5) with status 0549: cal_fail, trim_done and locked. The table never ran and G stayed 10 % low.

## Cause

A first search that ends at trim code 0 or 31 sets cal_fail, because it is also what a stuck sense flop gives. With G 10 % low the residue pattern at the start codes was +5.8, +4.1, +1.9, −5.8 and −6.1 ps about its mean (computed from that delay line), whose median lies 1.9 ps from the mean; why the search ended at a rail rather than near trim code 5 is not traced yet.

## Fix

The first search ahead of a calibration with the code table goes on to calibrate even when it ends at a rail, because calibrate's decision point follows the anchor from wherever it starts, and the second search decides. The same start then locked with G 0.49 % from the fitted gain in a run of the first form of the table calibration (doc/failures/logic-table-gain-bias.md). A stuck sense flop still ends in cal_fail, now in calibrate, where every entry walks to one end and G to its lower limit (case cal_fail_sense_stuck).
