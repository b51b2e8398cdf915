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

## Second round: 1039 s at tt

On the tree with the band table of one transient a window end and the cheaper detector and DTC runs, the model bench at tt took 1039 CPU s against 1000 s a corner, and the loop equations alone took 477 s at tt, 405 s at ss_hot and 607 s at ff_cold. Three parts repeated or overreached:

- The tuning curves of the covering bands ran all five vtunes, although the band table already holds both ends of every band, and the lock band, when it covers a channel, ran again after its own seven-point curve.
- The detector seeds recorded the core edges of lz_dtc and lz_mmd a second time, although the detector runs had recorded them and the edges do not depend on the pump's output voltage (doc/failures/pump-detector-cpu.md).
- The loop bench measured the whole 64-band table only to find the band nearest 5.1 GHz (doc/failures/loop-bench-cpu.md).

The curves now run the three inner vtunes of the five and take the ends from the band table, and the lock band takes its own fitted cubic. The detector seeds replay the edges that detector_window recorded. The detector seeds stay at five (seeds 1 to 5, 10 mV threshold sigma), the DTC seeds at four (1 to 4) and the cold starts at three channels (4.0, 5.1 and 6.3 GHz), because each of them sets a printed figure that fewer would not bracket.

| part (cpu_*_s) | model bench at tt before | after |
|---|---|---|
| band_table | 226 | 152 |
| lock_band_curve | 14 | 9 |
| delay_line | 36 | 28 |
| detector | 55 | 68 |
| divider_delay | 30 | 45 |
| sense_trim | 37 | 53 |
| band_curves | 205 | 182 |
| loop_equations | 1 | 1 |
| model_runs | 4 | 4 |
| dtc_seeds | 53 | 35 |
| detector_seeds | 116 | 39 |
| cold_starts | 147 | 136 |
| jitter | 113 | 98 |
| bench_cpu_s | 1039 | 851 |

Both runs were made by hand at tt (`LIZENDO_CORNER=tt python3 -m lizendo.bench model`) with one simulator at a time while other simulations shared the machine. The parts whose code did not change moved by −33 to +50 % between them (band_table, divider_delay, sense_trim), so only the detector seeds (116 to 39 s, with every seed's offset unchanged to 0.001 ps) and the band curves are real savings. The band curves fell less than their point count, because each run spends most of its time starting the ring. In the model bench at tt they went from 205 to 182 s (25 to 24 runs), and in the loop equations alone from 86 to 75 s at ss_hot (16 to 15 runs) and from 349 to 204 s at ff_cold (33 to 32 runs).

The band table's ends differ from those of a held band by up to 0.12 % (band 16 at ss_hot), so the interior-only curves moved the highest bandwidth by +0.09 MHz at ff_cold and +0.21 MHz at ss_hot and the lowest margin at ss_hot by −0.35° (same filter, loop equations on the two runs).

After the change the model bench also ran once at ss_hot (one simulator at a time) and at ff_cold (two), by hand on the same tree:

| part (cpu_*_s) | ss_hot | ff_cold |
|---|---|---|
| band_table | 201 | 265 |
| lock_band_curve | 10 | 12 |
| delay_line | 26 | 25 |
| detector | 50 | 67 |
| divider_delay | 28 | 28 |
| sense_trim | 32 | 38 |
| band_curves | 70 | 236 |
| loop_equations | 1 | 1 |
| model_runs | 4 | 4 |
| dtc_seeds | 61 | 37 |
| detector_seeds | 66 | 53 |
| cold_starts | 161 | 163 |
| jitter | 71 | 213, stopped in the ring noise deck |
| bench_cpu_s | 782 | 1144 |

ff_cold stays over 1000 s. Its band curves cover 33 bands, and the jitter estimate spends 213 s before its ring noise deck stops (doc/failures/model-jitter-ring-noise-stop.md), about twice what a whole estimate takes at tt. The 6.3 GHz cold start there took 136 s against 92 s at 5.1 GHz for the same 31.08 µs of loop time, which is not traced yet.
