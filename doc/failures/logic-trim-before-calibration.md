# Sense trim off the rest point after a start with a far gain

## Seen

In the logic testbench, the cold start at 5.1 GHz with the ss_hot band table and DTC step (2.1 ps), started from the gain that is ideal at tt (1.16 ps a step, so 1.8 times the ss_hot ideal), ended the trim search at code 5. The behavioural loop rests at +3.0 ps, where its sense flop needs code 8, so the sense flop decides 1.5 ps from the rest point, against the 1 ps of the budget. The start still locked in 18.7 µs with G 0.95 % from the ideal. The same start from the ss_hot ideal gain ended at code 7, and at ff_cold (gain 0.55 times the ideal) at code 7.

## Cause

Trim runs before calibrate, so G is still the start gain. With G 1.8 times too large the residue is not cancelled, and the phase error over the five cycles of 1/5 was 66.1, 34.4, 4.1, −28.6 and −61.1 ps (codes 135, 101, 68, 34 and 0, DTC INL set to zero), with a mean of 3.0 ps. A count of early against half of 256 cycles finds the median of that pattern, the cycle with acc 2, which sits 1.1 ps above the mean. The steps of the pattern (31.7, 30.3, 32.7 and 32.5 ps) are unequal although the DTC is linear in that run, so the difference comes from the loop's own phase response to the large pump pulses within the pattern. With the INL of the bench the cycle sat 1.5 ps above the mean, and the search ended at code 5 in both runs.

## Fix

The trim search runs a second time after cal_done, with the residue cancelled, and that trim is the one the LMS uses in locked. The same ss_hot start now ends the second search at code 7 and locks in 21.9 µs with G 0.05 % from the ideal (logic bench, case cold_start_ss_hot_5100). The second search adds 1600 cycles (3.2 µs) to every fractional cold start.
