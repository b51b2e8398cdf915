# Table entries ringing together in calibrate

## Seen

With the dithered decision point stepping an entry on every reading, a run by hand at ss_hot, 6.1 GHz, on the segmented pattern of seed 3 with 15 ps of INL and G started 10 % high, ended 1.72 % below the fitted gain. All four entries moved up and down together by four codes (60, 44, 29, 13 to 64, 50, 35, 19) with a period of about 56 fractional periods, the decision point swung between trim codes 2 and 18, and G followed between 3917 and 4033 against a fitted gain of 3990.

A decision point that moved one trim step for a net eight readings instead of every reading made the swing slower and larger (G between 3549 and 4093) and calibration ended in cal_fail.

## Cause

When every entry moves by one code, the loop moves the anchor's edge by (M − 1)/M of that the other way, so the entries together see only a fifth of their own move and the anchor four fifths. An entry that steps on every reading moves 2.1 ps a period at ss_hot, four times faster than the decision point that pins the anchor, and the loop's response adds delay, so the mode that all entries share rings. Slowing the decision point only lowers the force that holds that mode.

## Fix

In calibrate an entry steps for a net four readings one way, and the decision point moves one trim step on every reading, so it follows the anchor at least as fast as the entries move (0.5 ps a period against 0.5 ps at ss_hot and 0.3 ps at tt). The same run settled within 80 periods and ended 0.32 % below the fitted gain.
