# Two-run form: timestep too small at ff_cold

## Seen

The last attempt of the ten-cycle run at ff_cold stopped with "timestep too small". That deck, which followed a settling run with lz_phase as ring and divider and started the whole transistor deck from 0 V under uic, is not in the tree.

In this tree at ff_cold (band 43, 5.1 GHz, schematic), the pre-run of the settling deck, with lz_ring in place of lz_vco and lz_mmd, stopped with the 4 ps step ceiling of the tt deck. Five starts of one start-state search, rerun with each ceiling, gave:

| ceiling | starts | stopped |
|---|---|---|
| 10 ps | 1 | at 1.29 ns |
| 4 ps | 5 | two, both at 2.946 ns; a start of an earlier search at 2.27 ns |
| 3 ps | 5 | none |
| 2.5 ps, 1 ps | 1 each | none |

With `set ngdebug` every 4 ps stop reported node ref_in as nan ten times before the step fell to 5e-24 s. In the 3 ps run of the same start, early rises at 2.937 ns, 9 ps before the stop at 2.946 ns, and div falls at 1.289 ns, where the 10 ps run stopped.

The form of the last attempt was rerun at ff_cold from the end of a settling run of this tree: the whole deck for 21.7 ns with initial values on the supplies, the filter and the nodes of lz_bias and lz_cp only, under uic, at 4 ps. It completed in 234 CPU s. The ten-cycle run resumed from every node without uic also completed at 4 ps (207 CPU s).

## Cause

ref_in is the first node of the matrix, so the nan comes from a Newton iterate elsewhere, as in vco-driver-timestep.md. BSIM-CMG through OSDI has no voltage limiting, and at −40 °C a long step across a fast edge (here the sense flop's read and the divider's output) can put an iterate where the model gives no number. The stops follow the step ceiling and come at edges, which the runs above show. The device was not traced. The stop of the last attempt was not reproduced, so whether its deck stopped for the same reason is not known.

## Fix

Below 0 °C the decks of the two-run form take a step ceiling of 3 ps where lz_ring stands in for the ring and divider (the settling run and its pre-runs), and 2.5 ps where lz_vco and lz_mmd run (the free runs and the ten-cycle run), as vco-driver-timestep.md asks of lz_vco loaded by lz_mmd. The ten-cycle run starts from every node of the settling run and the free run (loop-two-run-initial-kick.md), never from 0 V.

The loop bench at ff_cold then ran the settling run (181.3 ns at 3 ps), both free runs and the ten-cycle run (2.5 ps) without a stop: lock_error 1.03 ps, step_agreement 7.6 %, cycle_check 1 (schematic, two-run form).
