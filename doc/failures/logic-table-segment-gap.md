# Code table against a gap in the delay line

## Seen

In the logic testbench at 5.1 GHz with the tt band table, a DTC whose segments from code 64 up were 8 ps late made the code table's entry for acc = 2 (code 66 on G's line) step between two codes whose phase errors were about −1.4 to −3.8 ps and +7.0 to +8.7 ps, never resting. The first version of the table widened its zone to the limit of seven trim steps, and the residue over the last 2048 cycles was 13.1 ps peak to peak.

## Cause

The entry needs a delay of two accumulator units, 78.4 ps above the anchor's. Codes up to 63 reach at most 73.1 ps and code 64 starts at 82.2 ps, so the 8 ps step opens a gap that contains the ideal delay, and no code serves it. The anchor is held at code 0, so the needed delays cannot shift away from the gap.

## Fix

The table is lifted: an entry that keeps reversing once the zone has widened by one trim step raises every code, the anchor's too, by 8 codes, which moves every ideal delay off the gap (doc/lz_ctrl.md, Gaps). table_gap_tt_5100 runs this case with the step at code 64 and settles at 0.65 ps after one lift. The table_step cases keep the step where no code in use falls into it, so they show the table without a lift. How often a gap of a DTC mismatch seed falls on a code in use is in doc/failures/model-dtc-residue-gap.md.
