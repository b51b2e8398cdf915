# Calibration reports success with the sense flop stuck

## Seen

In the logic testbench, a cold start at 5.1 GHz (tt) with early held high and the start gain 10 % below the ideal locked in 14.6 µs with status 0x0545: locked, cal_done and trim_done set, cal_fail clear. G stayed 10.1 % below the ideal, and the trim search ended at code 0. A scratch run at ss_hot with the tt start gain ended the same way with G 80.9 % above the ideal and a residue of 128 ps peak to peak.

## Cause

With early constant, each update is s times the sign of the regressor. Over one period of the accumulator the regressor signs cancel, so G only dithers by a few steps around the start gain and moves less than 2 % in the first 2,048-cycle window, which is the cal_done rule. The trim search ends at code 0 (early always high) or 31 (always low) without a flag.

## Fix

A trim search that ends at code 0 or 31 sets cal_fail and enters locked with G frozen, because it has found no decision point within the trim range. With early held high the search ends at 0, and the case cal_fail_sense_stuck ends with status 0x0549 (locked, cal_fail, trim_done), G at the start gain, after 10.5 µs (logic bench).
