# Model bench over its processor time

## Seen

In the last CI run the model bench took 6243, 6384 and 6271 CPU seconds at tt, ss_hot and ff_cold, against 900 s a corner. The bench printed only its total.

## Cause

Most of it is block runs: the band table of 128 start-ups, the delay line, the detector with its sense steps and trim, the detector and DTC mismatch seeds, and the ring's noise runs. The parts of the loop itself were the band search by bisection (one start-up a point, 73 s at tt), the cold starts (three of 40 µs at about 3.65 CPU s a microsecond, about 440 s) and the divider delay (50 s).

## Fix

The bench prints the CPU seconds of every part (cpu_*_s). The band search is gone from the model bench, whose lock band comes from the band table. The cold starts run as long as lz_ctrl's sequence needs (12.5 µs on the integer channel, 29.0 µs on the fractional ones) and the model takes 22 % fewer time points (doc/failures/model-step-count.md). The bench also runs what this round adds: the detector at three points of the window and the DTC mismatch seeds.

Parts at ff_cold, one simulator at a time (wall seconds from the run folders, as the bench stopped before printing, doc/failures/model-jitter-ring-noise-stop.md), and at tt and ss_hot from the loop equations run alone (CPU seconds):

| part | ff_cold | tt | ss_hot |
|---|---|---|---|
| band table, 128 start-ups | 648 | 995 | 1033 |
| lock band curve | 53 | 50 | 25 |
| delay line and code limit | 296 | 420 | 315 |
| detector at three points with sense steps | 1491 | 1840 | 1002 without sense steps |
| divider delay | 52 | 49 | 47 |
| sense trim | 101 | 104 | not run |
| band curves of the covering bands | 334 | 216 | 156 |
| loop equations | 1 | 1 | 1 |
| model lock and residue runs | 6 | | |
| DTC mismatch seeds, six | 819 | | |
| detector mismatch seeds, five | 1681 | | |
| cold starts (4.0, 5.1 and 6.3 GHz) | 38, 87, 99 | | |
| jitter estimate, up to its stop | 281 | | |

The loop's own parts (divider delay, loop equations, model runs and cold starts) take about 285 s at ff_cold, within the 380 s they are given. The block runs take the rest, and the bench stays far over 900 s until those runs are cut.

On the tree with the band table of one transient a window end, the tuning curves of one transient a band and the detector from one recording of the core edges, the loop equations alone at tt took 277 s for the band table, 13 s for the lock band's curve, 33 s for the delay line, 73 s for the detector at three points, 59 s for the sense trim, 40 s for the divider delay and 517 s for the tuning curves of 25 covering bands at 11 vtunes each (CPU seconds, python3 -m lizendo.loop equations --corner tt). The curves now take five vtunes a band, the fewest that leave a point to spare over the cubic, at about 1.9 s a vtune. The loop figures of that run were 10.43 to 12.90 MHz and 58.6° (bands 39 and 20, 4.4 and 6.2 GHz), from the new ring.
