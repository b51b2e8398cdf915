# Sweep dwell shorter than the code table's settling

## Seen

The model bench at tt with 6,656 reference cycles a hop (commit 7feda92, model, lz_ctrl with channel hops) failed three channel verdicts. At 5.2 GHz upward and 5.1 GHz downward the error averaged over the fractional period moved 8.8 and 8.7 ps from its final value in the recorded 250 cycles. At 5.4 GHz downward the state never reached locked before the next write.

## Cause

The hops to 5.1 and 5.2 GHz reached locked 5,184 and 5,440 cycles after their writes. In both directions the averaged error at those channels moved by more than 2 ps from about 300 to about 1,040 cycles after locked, while the code table adapts, and stayed within 2 ps afterwards. A dwell of 6,656 cycles starts the recorded cycles 966 to 1,222 cycles after locked, so the settling of the table fell into them. The downward hop to 5.4 GHz went from band 27 to 28 and back, calibrated in one window and then needed the whole trim search after the short one ended at the edge of its range (band from 0, acquire from 1,152, calibrate from 2,176, trim from 4,224 cycles), which with 1,600 more cycles did not end within the dwell.

## Fix

The dwell is 8,192 cycles, which leaves a hop that locks within 5,762 cycles (band kept, or up to two bands away, one calibration window) TABLE_CYCLES (2,048) in locked before the recorded cycles, as a cold start has. At 8,192 cycles (commit 14ab80c) every other channel locked with its tail within 0.07 ps, but the downward hop to 5.4 GHz took the same path again and reached locked 7,040 cycles after its write, so its tail still fell into the table's settling (9.8 ps). A settled tail for such a hop needs about 9,340 cycles, which the sweeps' processor time does not allow, so that hop stays open. At ss_hot four channels failed the same way at 8,192 cycles, after a second calibration window or the whole trim search (locked 13.57 to 18.18 µs after the write). The figures of both runs are in doc/sweeps.md.
