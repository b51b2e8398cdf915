# Settling and ten-cycle runs resting apart

## Seen

In a two-run form at ss_hot (band 22, schematic) whose ten-cycle run matched the settling run's state (first divider edge 0.35 ps from the one due), every cycle of the ten-cycle run put 0.05 to 0.31 fC into the filter. Against the line of charge per cycle over error that the settling run gives (−0.050 fC/ps through a rest point of −5.15 ps), each cycle lay 0.175 fC high, so the ten-cycle run rested about 3.5 ps from the settling run. Its errors (−7.9 to −2.7 ps) all lay within 3 ps of the settling run's rest point, and the test that each cycle's charge opposes its distance from that rest point failed on 9 judged cycles (cycle_check 0), although the charge fell with the error at −0.05 fC/ps as in the settling run.

div rose (10 to 90 %) in 16.6 ps in the settling run and in 27.8 ps on transistors. lz_ring drove lz_mmd's output inverter with a fixed 20 ps edge, while the last cell of lz_mmd falls in 39.2 ps at ss_hot and 20.9 ps at ff_cold in the free runs.

## Cause

lz_pfd sees a slow div edge late at its input stage (its own notes give 4.5 ps for a 20 ps edge), so the edge of div moves the loop's rest point, and the settling run's faster edge put it elsewhere than the whole deck does. A rest point moved by a few ps leaves the errors in lock on one side of it, so a test of each cycle's sign around it cannot tell a correction of the right sign from one of the wrong sign.

## Fix

lz_ring takes the fall time of the last cell of lz_mmd from the first free run (divider_edge_ps). The loop bench at ss_hot then gave a div edge of 20.5 ps in the settling run against 27.5 ps on transistors, and an offset of 0.124 fC a cycle (2.6 ps); step_agreement fell from 19.7 % to 14.3 %. The tanh edge into the inverter is still faster than the cell's, which is not traced further.

The ten-cycle check in lock judges the slope instead (transistor.ten_cycles): the least-squares slope of each cycle's net filter charge over its error must lie between half and twice the settling run's charge_slope_fc_per_ps, over errors that spread by 0.5 ps or more, so a pump that answers with the wrong sign, or with half or twice the gain, fails. At ss_hot the ten cycles gave −0.0494 fC/ps over a spread of 5.6 ps against −0.0477 fC/ps, and at ff_cold −0.0772 fC/ps over 1.4 ps against −0.0718 fC/ps, where div rose in 10.0 ps in the settling run and 13.8 ps on transistors and the two runs rested 0.8 ps apart. The run from a 20 ps step at tt keeps the test of each cycle's sign.
