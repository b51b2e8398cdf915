# Loop bench over its processor time

## Seen

The loop bench at tt took 3833 CPU seconds in the last CI run, against 1500 s for the bench and 25 minutes of wall time for CI's longest single job. The tree before this change, run by hand at tt with each part's CPU booked by a wrapper, took 3395 s.

## Cause

The bench repeated the model bench's block runs, among them the sense steps of core_transfer and the trim's skew per code, which the transistor deck's start and the model comparison do not use. The transistor deck and its pre-runs took 1910 s of it (doc/failures/loop-transistor-steps.md).

## Fix

The bench now runs only what the deck's start and the model comparison need: the lock band and its curve, the delay line and code limit, the pump currents and the detector at the lock voltage without sense steps, and the divider delay. It prints the CPU seconds of every part (cpu_*_s). The band search by bisection, one start-up a point, gave way to the band table of one transient a window end when that came into the tree, after the runs below. The transistor deck could not be made cheaper without moving the lock figures (doc/failures/loop-transistor-steps.md), so the bench stays over 1500 s.

| part (owner of the block run) | before, CPU s | after, CPU s |
|---|---|---|
| band search (oscillator, to be replaced by the band table) | 73 | 46 |
| lock band curve, seven points (oscillator) | 49 | 28 |
| delay line and code limit (DTC) | 497 | 262 |
| detector at the lock voltage, with sense steps before (pump) | 645 | 206 |
| sense trim skews (pump) | 159 | not run |
| divider delay | 50 | 50 |
| model lock runs and step response | 10 | 3 |
| pre-runs (four each time) | 214 | 152 |
| transistor deck, 180 ns | 1697 | 1357 |
| whole bench | 3395 | 2107 |

Both columns come from runs at tt on this machine while other simulations shared it, one with the block runs on two workers and one on one, so a part whose code did not change (the delay line, the transistor deck) moved by 20 to 47 % between them. The after column is a loop bench run of this tree at tt, which gave lock_error 0.83 ps, cycle_check 1, step_agreement 11.5 %, power 1.16 mW and no false ref_d edge (full transistor deck, schematic). The same deck from the tree before gave lock_error 0.54 ps. The per-cycle errors of the two runs differ by at most 0.27 ps and their last ten cycles agree within 0.01 ps, but the tail fitted over the second half moves its final value by 0.37 ps, so lock_error carries about that much spread from one run to the next.
