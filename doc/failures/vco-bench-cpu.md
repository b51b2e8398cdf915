# vco bench: over its processor budget

## Seen

The vco bench is budgeted at 200 CPU s a corner. With the band table stepped within one run at each window end it took 285 s at tt, 327 s at ss_hot and 336 s at ff_cold (bench_cpu_s, schematic), against 1332 s, a time-out and 1253 s when every point was its own start-up.

| corner | table, bottom | table, top | tuning curve | supply steps | off current | bench |
|---|---|---|---|---|---|---|
| tt | 121 | 117 | 17 | 28 | 0.3 | 285 |
| ss_hot | 156 | 133 | 14 | 22 | 0.5 | 327 |
| ff_cold | 140 | 130 | 24 | 40 | 0.4 | 336 |

CPU seconds of each ngspice run, from wait4.

## Cause

A table run holds 64 bands of four periods each. The bank spans 3.6 to 6.0 across the corners, because the frequency of band 63 at vdd/2 spreads 1.99 times between ss_hot and ff_cold and the bank must cover 1.6 times that, so the mean period of a run is 180 to 310 ps and a run lasts 45 to 80 ns. The step is held at 4 ps, or 3 ps below 0 °C (vco-cold-time-step.md), and each time point costs 6 to 9 ms with about 235 devices, of which lz_mmd has 142.

## Attempts

1. Three periods a band, two of them measured: the tt table at the bottom of the window took 83 s (13109 points for 43.6 ns), but the table failed its settling check at ss_hot (vco-bank-step-kick.md).
2. Four periods a band, the last two measured: the figures above. This is the bench as it stands.
3. A kit inverter of similar input load in place of lz_mmd in the table runs, the other runs keeping lz_mmd: 46 s against 83 s for the same tt run with three periods a band. It would bring the bench to roughly 180 to 220 s, but the table would no longer be loaded by its next stage, so it was not taken.

The budget is not met. The remaining levers are a smaller corner spread of the ring frequency, which would shrink the bank and the slow bands with it, or a cheaper stand-in for the divider.
