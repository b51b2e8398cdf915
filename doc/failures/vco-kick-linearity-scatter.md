# Ring kick linearity: over 5 % at tt with the slow input, within the scatter of the measurement

## Seen

The model bench at tt with the slow input in lz_vco printed ring_isf_linearity_pct = 5.06 against the row's 5 %, with band 30 at the fitted lock voltage of 0.367369 V. The README gives 2.9 % for the ring without it. The same measurement (noise.ring_sensitivity, schematic, by hand, 4 ps step ceiling) gave:

| vtune | ring without the slow input | ring with the slow input |
|---|---|---|
| 0.3665 V | 5.52 % | 3.26 % |
| 0.36737 V | 2.37 % (3.05 % with the floor resistor at 335 Ω) | 5.06 % |
| 0.3677 V | 3.11 % | 3.77 % |
| 0.3680 V | not run | 2.78 % |

At ss_hot (band 22, 0.35 V) and ff_cold (band 44, 0.36 V) the ring with the slow input gave 3.98 % and 2.88 %. Every figure is the larger of n1 and vbp, and n1 set it in every run at tt. A vtune change of 0.6 mV, which moves the ring by about 0.03 %, moved the figure by more than 2 %.

## Cause

Two faults of the measurement, both traced with runs of the ring with the slow input (schematic, band 30 at tt unless stated).

The time step of the kick runs. bench/ring_isf.sp took the 4 ps ceiling of the vco decks. The trapezoidal rule lengthens the period by (2πfh)²/12 of itself, which is 0.27 ps at 4 ps and 5.1 GHz, and the run without kicks measured a period of 196.14 ps at 4 ps against 195.85 ps at 1 ps. The kicked and unkicked runs cut their steps in different places, so part of that error differs between them and is read as shift. A 0.75 fC kick into n1 moves the edges by at most 0.47 ps and by a few femtoseconds near the zero of its sensitivity, while 5 % of the largest sensitivity is 23 fs. At 1.5 ps and 1 ps the n1 curves of the two charges agree within 0.2·10¹² rad/C at every phase in every run at tt, and the n1 figure stays between 0.72 and 0.81 %. A tighter tolerance (reltol 1e-5 at 1.5 ps) changed neither node by more than 0.14 %, so the error is the step and not the tolerance.

An edge touched by the next kick. The shift of each kick is the change of the mean edge offset over the last 0.6 period before the next kick. At ss_hot (band 22, 0.360321 V, 1.5 ps) the third n1 kick landed less than a picosecond after the falling edge of n1 had crossed mid supply. With 1.5 fC the kick pushed the edge back across before it left the hysteresis band, so its crossing moved 2.5 ps late and was averaged into the level before that kick. The n1 kicks before and after that level then read about half the sensitivity of the 0.75 fC run, and the figure printed 42.3 %. Whether an edge lies that close to a kick depends on the period and the lock voltage, which is a second source of scatter. The same run at 4 ps placed its edges elsewhere and printed 1.96 %.

The run with twice the charge covers only n1 and vbp, and its last vbp kick was read over the period after it (from 0.4 to 1 period), while the full run read the same kick up to the first n2 kick (from 0.525 to 1.125 period). This changed the figure by at most 0.07 % in the 1.5 ps runs at tt, and it is corrected as well.

## Fix

The kick runs take a step ceiling of 1.5 ps at every corner (noise.KICK_STEP), and ring_run refuses a step whose trapezoidal period error passes 0.05 ps. The settled span ends 0.08 period before each kick (noise.KICK_GUARD), so no edge still inside its band when the next kick starts enters a level. The level after the last kick of a run is read one kick spacing after it, as for every other kick. The charges, the phases, the nodes and the definition of the figure are unchanged.

Runs at tt with the slow input, band 30, one process each (ring_sensitivity alone, CPU of its three transients). The figures after the fix are the same transients analysed with the final code.

| step | vtune | n1 | vbp | figure | CPU |
|---|---|---|---|---|---|
| 4 ps | 0.367369 V | 5.85 % | 3.77 % | 5.85 % | 76 s |
| 1 ps | 0.367369 V | 0.78 % | 2.15 % | 2.15 % | 146 s |
| 1 ps | 0.3665 V | 0.76 % | 2.39 % | 2.39 % | 121 s |
| 1.5 ps | 0.3665 V | 0.79 % | 2.45 % | 2.45 % | 114 s |
| 1.5 ps | 0.367369 V | 0.72 % | 2.29 % | 2.29 % | 98 s |
| 1.5 ps, reltol 1e-5 | 0.367369 V | 0.73 % | 2.15 % | 2.15 % | 133 s |
| 1.5 ps | 0.367485 V | 0.80 % | 2.14 % | 2.14 % | 110 s |
| 1.5 ps | 0.3677 V | 0.77 % | 2.16 % | 2.16 % | 116 s |
| 1.5 ps | 0.3680 V | 0.81 % | 2.03 % | 2.03 % | 102 s |

Over the five vtunes within 1.5 mV of the lock point the figure lies between 2.03 and 2.45 %, set by vbp, against 2.8 to 5.9 % on the 4 ps step before. The vbp curves of the two charges still differ by up to 0.85·10¹² rad/C, at the second and the last of the 8 grid phases, and the difference at each phase repeats within 0.25·10¹² rad/C over the five vtunes, so this part is resolved. The larger kick lands up to 0.08 rad away from the smaller one in the cycle, and both curves are interpolated between kicks 0.79 rad apart, so part of it may come from that sampling rather than from the ring.

With `python3 -m lizendo.noise run` (schematic ring, nominal pump and filter) the figure after the fix is 2.14 % at tt (band 30, 0.367485 V), 1.86 % at ss_hot (band 22, 0.360321 V) and 1.59 % at ff_cold (band 44, 0.360051 V), set by vbp at each, with n1 at 0.80, 0.85 and 0.45 %. At ss_hot, ring_sensitivity alone at 0.3597 and 0.3609 V gave 1.94 and 1.97 % (n1 at 0.87 and 0.84 %), so the figure there repeats within 0.1 % over 1.2 mV. At the points of the runs above, 0.35 V at ss_hot and 0.36 V at ff_cold, it gave 3.26 and 1.60 % against 3.98 and 2.88 % before, set by vbp with n1 at 1.25 and 0.68 %. The kick runs' processor time rose from 67 to 107 s at tt, from 66 to 95 s at ss_hot and from 92 to 97 s at ff_cold (3 ps before). The ring_sensitivity runs alone took 98 to 116 s at tt, 68 to 123 s at ss_hot and 88 s at ff_cold on 1.5 ps, on a machine shared with other runs. doc/noise.md gives the other figures of these runs before and after.
