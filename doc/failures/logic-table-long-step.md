# Code table entry stepping across one long step of the delay line

## Seen

A run by hand of the logic testbench with eighteen random delay lines (segment offsets drawn in steps of up to ±4 ps, fine-bit errors up to ±1 ps, fixed seeds 17 to 186, six channels at each of tt, ss_hot and ff_cold), with a zone sized from G alone, missed 2 ps in four cases: 3.48 and 3.54 ps at tt (4.6 GHz), 2.64 and 4.03 ps at ff_cold. At tt with seed 17 the entry for acc = 2 stepped every 35 cycles between two codes 2.2 ps apart while the zone was 1.5 ps wide.

## Cause

The zone covers one average DTC step. Where a fine-bit carry or a segment boundary makes one step of the delay line longer than the zone, the entry has no code inside the zone and steps back and forth, and the loop's response to each step widens the residue.

## Fix

An entry that reverses eight times in a row widens the zone by one trim step. In the same runs every case settled within 2 ps: 1.66 and 1.43 ps for the two tt cases, 0.85 and 1.34 ps at ff_cold, largest over the eighteen 1.99 ps (ss_hot, 5.7 GHz), within 2560 cycles of locked. These runs are not part of the bench.
