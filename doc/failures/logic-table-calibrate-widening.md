# Zone widened to its limit early in calibrate

## Seen

In the first form of the calibration with the code table (locked zone rules, every counted reading stepping an entry), a run by hand of table_step_tt_5100_high widened the zone from three to seven trim steps between cycles 5488 and 5568, within 300 cycles of entering calibrate. The entry for acc = 0 stepped between codes 127 and 128, across the 8 ps step of the delay line, once every fractional period while the zone trim was still moving down by one step every 20 cycles.

## Cause

The widening counts eight reversals in a row. With an entry that steps on every reading, eight reversals take only eight periods, which is shorter than the time the zone needs to come to the anchor, so a moving zone reads as a missing code. A wide zone then lets the entries rest further from the anchor, which biases G (doc/failures/logic-table-gain-bias.md).

## Fix

Calibrate never widens the zone, and the zone width there follows G. The locked table opens its zone at the width from G again and widens it as before.
