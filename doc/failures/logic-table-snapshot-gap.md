# Locked table caught across a long step after calibrate

## Seen

With the locked table starting from the codes that calibrate left, a run by hand of table_step_tt_5100_high (8 ps step from code 128 at tt, G started 10 % high) held a residue of 13.07 ps peak to peak in locked. Calibrate had ended with the entry for acc = 0 at code 127, on the low side of the step, and within 16 periods of locked the other entries had moved one or two codes down (127, 101, 66, 34). The entry for acc = 0 then stepped between 127 and 128 for the rest of the run while the zone widened to seven trim steps and stayed at trim code 6.

## Cause

In calibrate each entry wanders over its neighbouring codes, so the code that calibrate leaves can lie one code off, here 8 ps below its edge. In locked that entry pulls the loop's mean, the other entries follow the zone faster than the zone follows the anchor, and the table settles with the anchor at one edge of the zone and the good code of acc = 0 just outside it.

## Fix

The locked table starts again from G's line, which then holds the fitted gain. The same case settled within 256 cycles of locked with a residue of 1.02 ps, and every other table case of the logic bench settled within 1024 cycles.
