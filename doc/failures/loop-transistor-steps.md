# Transistor deck steps

## Seen

The transistor deck at tt takes 310 time points a nanosecond and 4.7 Newton iterations a point, about 6.5 ms an iteration, so its 180 ns cost 1696 CPU seconds and its four pre-runs 213 s in a loop bench run of the tree before this change (bench loop at tt, with each part's CPU booked by a wrapper, 3395 s in all). That run gave lock_error 0.54 ps, step_agreement 11.4 % and a rest point (charge_balance_ps) of −0.93 ps, as the signoff run before it did.

## Cause

The deck holds its step to 4 ps, about 50 steps a ring period, and ngspice lowers trtol from 7 to 1 for every deck that holds an XSPICE device, which the lz_ctrl bridges and d_cosim are. The local truncation error then sets most steps, and BSIM-CMG through OSDI sets the cost of each iteration. KLU instead of Sparse 1.3 solved the first 8 ns with the same iterations in the same time (49.6 against 50.8 s).

## Fix

None yet: the deck keeps its 4 ps ceiling and trtol 1. Three attempts, each at tt from the same start as the run above:

| attempt | run | points a ns | CPU | result |
|---|---|---|---|---|
| ceiling 8 ps, trtol 1 | first 62 ns of the deck | | | stopped with a timestep too small at 0.53 ns, in the start-up |
| ceiling 6 ps, trtol 1 | first 62 ns of the deck | 255 | | ran, but the ring in the core runs at another frequency under these numerics, so without its own pre-runs the run does not start at its lock point (its errors drift from those of the 4 ps run by about 1.4 ps a cycle); not run as a loop bench |
| ceiling 6 ps, trtol 7 (`set xtrtol=7`) | whole loop bench | | | pre-runs complete, the lock run stopped with a timestep too small at 2.43 ns, at its first reference edge |
| ceiling 4 ps, trtol 7 | whole loop bench | 258 | deck 1206 s, pre-runs 139 s | lock_error 1.03 ps, step_agreement 17.7 %, rest point −0.05 ps, ring in the core 5.4 MHz slow against 2.3 MHz |

The last attempt cut the deck's CPU by 29 %, but the rest point moved by 0.9 ps and lock_error and the model agreement moved by half a picosecond and six points, so the coarser truncation error changes the pump's net charge a cycle and does not hold the lock figures. The pre-runs kept their count (three checks after the first) in every attempt. A step that holds the accuracy at lower cost is not found yet.
