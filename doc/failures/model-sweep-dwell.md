# Sweep dwell shorter than the code table's settling

## Seen

The model bench at tt with 6,656 reference cycles a hop (commit 7feda92, model, lz_ctrl with channel hops) failed three channel verdicts. At 5.2 GHz upward and 5.1 GHz downward the error averaged over the fractional period moved 8.8 and 8.7 ps from its final value in the recorded 250 cycles. At 5.4 GHz downward the state never reached locked before the next write.

## Cause

The hops to 5.1 and 5.2 GHz reached locked 5,184 and 5,440 cycles after their writes. In both directions the averaged error at those channels moved by more than 2 ps from about 300 to about 1,040 cycles after locked, while the code table adapts, and stayed within 2 ps afterwards. A dwell of 6,656 cycles starts the recorded cycles 966 to 1,222 cycles after locked, so the settling of the table fell into them. The downward hop to 5.4 GHz went from band 27 to 28 and back, calibrated in one window and then needed the whole trim search after the short one ended at the edge of its range (band from 0, acquire from 1,152, calibrate from 2,176, trim from 4,224 cycles), which with 1,600 more cycles did not end within the dwell.

## Fix

The dwell was raised to 8,192 cycles, which at tt left the backward hop to 5.4 GHz failing the same way, locked 7,040 cycles after its write with 9.8 ps of movement in its tail, and at ss_hot four channels that locked after a second calibration window or the whole trim search (doc/sweeps.md at commit 14ab80c). The trim search of a hop then got 128-cycle steps and a re-centred second search in place of the whole search (doc/lz_ctrl.md), and the dwell became 9,216 cycles for a fractional channel and 4,096 for an integer one, which costs the same model time as 8,192 on every channel. In the CI runs of commits 0dfc7e4 and cf265b7 every channel locked in both directions at every corner with at least 1,088 cycles in locked before the next write and its tail within 0.96 ps (doc/sweeps.md).
