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

## Band table in the loop bench

With the band table in place of the band search, the loop bench at tt took 1699 CPU s against 1700 s, of which 213 s went to the 64-band table at both window ends, used only to find the band whose window centre lies nearest 5.1 GHz. find_band now bisects on the band code with one run of a band at both window ends, and picks between the last two bands exactly as vco.nearest_band picks from the table. At tt it ran six bands (31, 15, 23, 27, 29 and 30) and found band 30, the table's band.

The new filter (doc/failures/model-bandwidth-high-ff-cold.md) lengthens the transistor run. The model, started the same way, settles within 2 ps after 148 ns instead of 100 ns, and meets three quarters of the lock row after 110 reference cycles instead of 100, so the deck runs 220 ns instead of 200 ns. Model lock runs with C2 at 57 pF gave 210 ns, which was not taken further.

| part (cpu_*_s) | loop bench at tt before | after |
|---|---|---|
| band_table, then band_search | 213 | 22 |
| lock_band_curve | 14 | 8 |
| delay_line | 30 | 19 |
| detector | 40 | 28 |
| divider_delay | 27 | 35 |
| model_runs | 2 | 3 |
| prerun | 52 | 59 |
| transistor_deck | 1318 (200 ns) | 1453 (220 ns) |
| bench_cpu_s | 1699 | 1629 |

Both are loop bench runs at tt by hand (`LIZENDO_CORNER=tt python3 -m lizendo.bench loop`, one simulator at a time, full transistor deck, schematic) while other simulations shared the machine. Before, with R2 3.75 kΩ, they gave lock_error 0.95 ps, cycle_check 1, step_agreement 4.8 % and power 3.78 mW. After, with R2 3.1 kΩ, they gave lock_error 1.33 ps, cycle_check 1, step_agreement 6.1 %, power 3.78 mW and no false ref_d edge. The deck costs 6.6 CPU s a nanosecond in both, so the bench keeps only 4 % of its 1700 s on a loaded machine.
