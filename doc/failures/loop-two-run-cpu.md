# Two-run form over its processor time

## Seen

The loop bench at ss_hot and ff_cold, run by hand one corner at a time (`LIZENDO_CORNER=<corner> python3 -m lizendo.bench loop`, schematic) while other simulations shared the machine, took 973 and 1019 CPU s against 900 s at most and an aim of 600 s.

| part (cpu_*_s) | ss_hot | ff_cold |
|---|---|---|
| band_search | 16 | 30 |
| lock_band_curve | 5 | 11 |
| delay_line | 31 | 33 |
| detector | 37 | 52 |
| divider_delay | 30 | 26 |
| model_runs | 3 | 2 |
| free_run (two runs) | 54 | 72 |
| prerun | 39 (two pre-runs) | 102 (six pre-runs) |
| settling_run | 653 (253 ns, 4 ps) | 486 (181 ns, 3 ps) |
| ten_cycle_run | 102 (21.7 ns, 4 ps) | 199 (21.7 ns, 2.5 ps) |
| bench_cpu_s | 973 | 1019 |

The settling deck costs 2.6 to 2.7 CPU s a nanosecond, with 261 time points a nanosecond and 3.1 Newton iterations a point at ss_hot, against 6.6 s for the whole deck at tt. The same settling deck at ss_hot took 2.15 s a nanosecond in an earlier run on a less loaded machine.

## Cause

The settling run lasts as the tt run does, the model's settling time plus 40 ns or the cycles after which the model stays within 1.5 ps of its final value, whichever is longer. At ss_hot the model's slow tail (176 ns) sets 253 ns against 186 ns. lz_ring removes the ring's 5 GHz edges, but the step ceiling still sets most steps: 40 ns of the ss_hot settling deck with a ceiling of 8 ps took 141 time points a nanosecond and 67 CPU s against 266 and 97 s at 4 ps, and moved the error of single cycles by up to 9.7 ps. At ff_cold the ceilings of loop-two-run-timestep.md add about a fifth, and the start search needed five attempts of the secant update in loop.start_state.

## Fix

None yet. The ceiling stays 4 ps at ss_hot because 8 ps moves the errors, and the length follows the tt rule. Left to try: a ceiling between 4 and 8 ps checked against the 4 ps errors over a whole run, a first guess of the filter's start voltages at ff_cold from the share that reaches them at release, so that the start search needs fewer pre-runs, and a pre-run that stops after the first ref_d edge instead of at 4.5 ns.

In the CI runs the loop bench took 995 and 1,046 CPU s at ss_hot and ff_cold (commit 0dfc7e4) and 780 and 816 CPU s (commit cf265b7), with settling runs of 509 and 404 s and ten-cycle runs of 76 and 132 s in the second, so the 900 s limit was met in one CI run of two and the 600 s aim in neither.
