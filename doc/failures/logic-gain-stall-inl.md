# G calibration stalled by the INL of a segment step

## Seen

In the logic testbench, cases table_step_tt_5100 and table_step_ss_hot_5100 start G 5 % below the ideal gain of the bench's straight delay line, with segments 8 ps late from code 128 (tt) or code 64 (ss_hot). Calibration ended with cal_done and G at −5.00 and −4.99 % of the ideal, its start value. In the ss_hot case G read 4538 at every 200th cycle of calibrate while the LMS stepped on every cycle with a nonzero regressor. In the run by hand with eighteen random delay lines (doc/failures/logic-table-long-step.md), each started 5 % low, G ended between −4.86 and +5.64 % of the straight line's ideal gain.

## Cause

The sign-sign LMS moves G by a vote of early against the sign of the regressor. G came back to the same value every fractional period, so two of the four votes went each way, and a change of less than 2 % over 2048 cycles read as settled. The segment step puts the cycles above it several picoseconds from the others; why a few percent of G does not change their votes is not traced yet.

## Fix

None in G. The code table cancels the gain error with the INL at the codes in use, and both cases settle within 2 ps. A cold start that judges G within 2 % of the ideal gain of a straight line will miss with such a delay line; which ideal gain a segmented line should be judged against is not traced yet.
