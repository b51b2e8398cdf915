# Code table cycling with a zone narrower than one DTC step

## Seen

In the logic testbench, case table_step_ss_hot_5100 (ss_hot band table, DTC step 2.1 ps, segments from code 64 up 8 ps late), the code table of the first version opened its zone one trim step wide and widened it by one step after four reversals of an entry. The zone stayed at two trim steps (1.0 ps), and every entry and the zone trim moved together, up by one code and back, with a period of about 1700 reference cycles: the anchor's phase error swung between 0.9 and 4.6 ps and the residue over the last 2048 cycles was 4.98 ps peak to peak against 2 ps.

## Cause

A zone narrower than one DTC step leaves some entries with no code inside it, so they step across it and back. When the zone then moves by a trim step the entries follow it one DTC step at a time, and each step of the four entries moves the anchor by a fifth of a DTC step the other way, so the zone follows again. The reversals of single entries did not come four in a row, because they were interleaved with steps in the same direction, and the zone never widened.

## Fix

The zone opens at the smallest number of trim steps that covers one DTC step with 1/16 to spare, computed from G and P = N·M + K with the trim step of register 12, and eight reversals in a row widen it further. The same case settles in 768 cycles with a zone of five trim steps and a residue of 1.63 ps (logic bench).
