# G calibration stalled by the INL of a segment step

## Seen

In the logic testbench, cases table_step_tt_5100 and table_step_ss_hot_5100 start G 5 % below the ideal gain of the bench's straight delay line, with segments 8 ps late from code 128 (tt) or code 64 (ss_hot). Calibration ended with cal_done and G at −5.00 and −4.99 % of the ideal, its start value. In the ss_hot case G read 4538 at every 200th cycle of calibrate while the LMS stepped on every cycle with a nonzero regressor. In the run by hand with eighteen random delay lines (doc/failures/logic-table-long-step.md), each started 5 % low, G ended between −4.86 and +5.64 % of the straight line's ideal gain.

## Cause

The sign-sign LMS moves G by a vote of early against the sign of the regressor. G came back to the same value every fractional period, so two of the four votes went each way, and a change of less than 2 % over 2048 cycles read as settled. A run by hand of the tt case with the code table off showed the votes of one period: acc = 0, whose code lies above the 8 ps step, and the anchor read early, while acc = 1 and acc = 3 did not, so the two cycles of each regressor sign voted against each other. The step keeps acc = 0 some 6 ps late at any G near the start, and the anchor sits above the decision point that the first search put at the median of the pattern, so a few percent of G moves neither vote. G ended 2.72 % below the fitted gain of that delay line.

## Fix

With the code table on, calibrate no longer moves G by the sign-sign LMS. The table adapts one code for each accumulator value during calibrate, and G follows the least-squares slope of those codes through code 0 at the anchor, which is the fitted gain of the delay line (doc/lz_ctrl.md, Fitted gain). In the logic bench the 8 ps step ends with G within 0.25 % of the fitted gain from 10 % below and above at tt and ss_hot (cases table_step_*). The sign-sign LMS still runs with the table off and still stalls on such a delay line.
