# lz_vco: tuning gain halved at the bottom of the window at cold

## Seen

At ff_cold band 32 gave 0.85 GHz/V at vtune = 0.20 V and 1.69 GHz/V at 0.505 V, a ratio of 2.0 against 1.45 at tt, and at tt the gain of band 18 peaked at 2.43 GHz/V near 0.37 V while its ends gave 1.16 and 1.75 GHz/V (runs of 13 points of the first ring, 25 mV apart, schematic). The loop takes the gain anywhere in the window.

## Cause

The tuning current came from one degenerated slvt nmos with its gate on vtune. Its threshold is about 0.22 V at 1 µA a fin and rises at −40 °C, so at 0.2 V it was near cut-off while the floor device carried the current. Near the top of the window its drain, the pmos diode at about 0.4 V, left it too little headroom and its gain fell again. A DC run of that V-to-I alone gave a transconductance of 29 to 83 µS across the window at tt and 23 to 113 µS at ff_cold.

## Fix

No single device conducts over the whole window at 0.665 V, so the tuning current is the sum of an lvt nmos (l = 80 nm, 18 fins, 800 Ω) that pulls current from the diode and an rvt pmos (l = 80 nm, 22 fins, 480 Ω) that pushes current into it: the pmos carries the gain at the bottom and turns off near the top as the nmos takes over. The floor is a 320 Ω resistor, no longer a device gated by vdd. The sizes came from a search over DC runs of the V-to-I at tt, ss_hot and ff_cold, scored by the ratio of the largest to the smallest slope across the window (1.09, 1.20 and 1.17 for the chosen sizes, 1.37 and 1.14 at ss_cold and ff_hot_low). Pairs whose two halves overlapped gave a peak in the middle of the window, which moved with the corners, and no pair tried did better than about 1.2 at the three corners. The slvt inverters of the ring keep its frequency nearly proportional to its current, so the oscillator follows the V-to-I.

The band nearest 5.1 GHz now gives, over eleven points across the window (bench vco, schematic):

| corner | band | low end | high end | smallest | largest | ratio |
|---|---|---|---|---|---|---|
| tt | 30 | 2.19 | 2.00 | 1.99 at 0.455 V | 2.19 at 0.215 V | 1.10 |
| ss_hot | 22 | 1.67 | 1.73 | 1.67 at 0.213 V | 1.83 at 0.346 V | 1.10 |
| ff_cold | 43 | 2.88 | 2.33 | 2.24 at 0.451 V | 2.88 at 0.217 V | 1.29 |

Gains are in GHz/V, each at the middle of its 27 to 33 mV interval.

Every second band that serves a channel (tuning_curves, eleven points, bands 19 to 43 at tt and 15 to 30 at ss_hot, runs outside the bench) stayed within a ratio of 1.12 at tt and 1.10 at ss_hot, and Kvco/f at vdd/2 varied by 1 % and 4 % across them. The crossings gave 1.43 at ss_cold, where the gain dips in the middle of the window (1.72 GHz/V at 0.319 V), and 1.14 at ff_hot_low (bench vco).
