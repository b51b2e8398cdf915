# vco bench: over its processor budget

## Seen

The vco bench is budgeted at 170 CPU s a corner. With the band table stepped within one run at each window end it took 285 s at tt, 327 s at ss_hot and 336 s at ff_cold in CI (bench_cpu_s, schematic), against 1332 s, a time-out and 1253 s when every point was its own start-up. Run by hand one corner at a time on the same tree it took 232, 171 and 373 s, with the machine shared by other runs.

| corner | table, bottom | table, top | tuning curve | supply steps | off current | bench |
|---|---|---|---|---|---|---|
| tt | 101 | 94 | 12 | 24 | 0.4 | 232 |
| ss_hot | 76 | 70 | 9 | 14 | 0.3 | 171 |
| ff_cold | 159 | 142 | 26 | 44 | 0.4 | 373 |

CPU seconds of each ngspice run, from wait4, in the runs by hand.

## Cause

A table run holds 64 bands of four periods each, 45 to 80 ns of ring time, and about 17000 time points at tt. Each time point cost 6 to 9 ms with about 235 devices, of which lz_mmd had 142. The ring drives only the first 2/3 cell of lz_mmd, so most of those devices load nothing that the ring sees.

## Attempts

1. Three periods a band, two of them measured: the tt table at the bottom of the window took 83 s, but the table failed its settling check at ss_hot (vco-bank-step-kick.md). Three periods for the odd bands alone, whose step turns on only the smallest capacitors, passed the check but moved those bands by up to 0.28 % at ss_hot against four periods (the same runs measured both ways), so four were kept.
2. A kit inverter of similar input load in place of lz_mmd: 46 s against 83 s for the same tt run, but the table would no longer be loaded by its next stage, so it was not taken.
3. A step ceiling of 5 or 6 ps instead of 4 ps (tt, bottom of the window): 15378 and 14326 time points against 17179, with no clear change in CPU time, because the truncation error sets most steps. At ff_cold 4 ps still ends in "timestep too small" (at 34.8 ns, and at 39.7 ns with rshunt = 1e10), so the cold step stays 3 ps (vco-cold-time-step.md).
4. Looser step control, at ff_cold at the bottom of the window: the decks hold XSPICE devices, so ngspice runs them with trtol 1 and ignores .options trtol (trtol 14 gave the same 18882 time points). `set xtrtol=7` cut the points to 15335 but moved band 0 by −0.26 %, while a 1.5 ps run lies +0.24 % from the 3 ps run, so it doubled the error of the fastest band. reltol 2e-3 cut the points to 16772 and moved band 2 by 0.17 %. Neither was taken.
5. The first cell of lz_mmd became its own subcircuit, lz_mmd_input, which lz_mmd instantiates. The vco, tuning and supply decks load the ring with that cell alone, dividing by 2 with s0 low from lz_mmd's own s0 inverter as at modsel 0, and its output q1_0 carries six nmos and six pmos fins of gate, the clocked devices of lz_mmd that it drives (a test counts them from spice/lz_mmd.sp). The table frequencies moved by at most 0.046 % at tt, 0.009 % at ss_hot and 0.075 % at ff_cold against the full lz_mmd over all 128 points (bench vco, schematic). This is the bench as it stands.

## Result

| corner | table, bottom | table, top | tuning curve | supply steps | off current | bench |
|---|---|---|---|---|---|---|
| tt | 58 | 57 | 7 | 10 | 0.4 | 135 |
| ss_hot | 43 | 42 | 8 | 11 | 0.4 | 106 |
| ff_cold | 67 | 61 | 11 | 21 | 0.4 | 162 |

The budget is met at every corner in these runs, with little margin at ff_cold. Two more runs at ff_cold gave the same figures to every digit and took 205 s with the machine busier (tables 87 and 82 s, tuning 15 s, supply 20 s) and 134 s with it quieter (60, 47, 10 and 15 s), so the processor time of the same run moves by about 50 % with the load, and ff_cold meets the budget only on a machine that is not heavily loaded. KLU instead of Sparse gave 52 s against 48 s for the bottom table at ff_cold run alone. The levers left are the cold step (4 ps still stops) and the band step's kick, which sets the four periods a band.

The kvco figures moved by up to 1.6 %, because a local gain takes the difference of two tuning points about 2 % apart in frequency and each point moved by up to 240 ppm between the two loads (ff_cold). The supply slopes moved by up to 4.6 MHz/V, about 40 ppm of frequency across the 20 mV step, within the scatter of the periods of one run (about 150 ppm from period to period, set by the step control). overlap_pct and tuning_spacings, which take differences of adjacent bands 1 to 2 % apart, moved by up to 0.8 %, kvco_over_f_spread by 0.2 %, and every frequency, duty, power and current figure by less than 0.1 %.
