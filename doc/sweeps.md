# Poincaré sweeps and spur

The model bench runs a forward sweep (4.0 to 6.4 GHz) and a backward sweep (6.4 to 4.0 GHz) over the 25 channels of the 100 MHz raster at every corner, as two workers, and prints poincare_gap_mhz, poincare_channels and spur_dbc from them. Both sweeps take the seeded circuit of the cold starts: the delay line of the DTC mismatch seed with the largest INL at the corner and the detector of the worst detector seed (the seeds that the bench runs once for the cold starts). Each run boots as a cold start with the start gain 10 % below the ideal gain, and lz_ctrl then takes every later channel through its own channel hop on a divide write. The deck, the verdict on each channel and the printed figures are described in model/README.md. Every figure below is from the model.

## Channel timing

The first channel of a run is a whole cold start, as long as cold_start runs it, and every later channel runs DWELL_CYCLES (8,192 reference cycles, 16.4 µs). The forward sweep reads G through its first channel, which is then the cold start at 4.0 GHz of the cold start row, so the model bench no longer runs that cold start on its own.

| channel | reference cycles |
|---|---|
| first, integer (4.0 GHz) | 6,260 |
| first, fractional (6.4 GHz) | 15,540 |
| every hop | 8,192 |
| first fractional hop after an integer cold start (4.1 GHz forward) | 8,192 + 2,048 |
| forward run, in all | 204,916 (409.8 µs) |
| backward run, in all | 212,148 (424.3 µs) |

The dwell follows from the cycle counts of lz_ctrl's hops (doc/lz_ctrl.md) and the code table. A hop reaches locked 4,610 cycles after its write when it keeps the band, 5,186 when it steps to the neighbouring band and 5,762 at two bands, each with one calibration window and the short trim search. The code table then gets TABLE_CYCLES (2,048) in locked, as in a cold start, and the last 250 cycles are recorded. A hop over two bands needs 8,060 cycles on this count. A hop from an integer cold start calibrates G from its start value, which takes a second window, so that channel gets one window more. A hop that needs the whole trim search after the short one (1,600 cycles more) keeps 1,408 cycles in locked before the next write.

A dwell of 6,656 cycles, which left a neighbour hop 1,024 cycles for the table, failed three channels at tt (doc/failures/model-sweep-dwell.md). In those runs the averaged error at 5.1 and 5.2 GHz moved by more than 2 ps from about 300 to about 1,040 cycles after locked and held within 2 ps afterwards.

## Calibrated channels and the spur

A channel counts as calibrated when it locked on a fractional ratio and its status word ends with cal_done and without cal_fail. The spur is the worst fractional spur over the recorded tails of the calibrated channels of both sweeps, up to 40 tails (20 fractional channels in each direction). spur_channels prints how many were measured and spur_channels_uncalibrated how many fractional channels were left out. The five integer channels (4.0, 4.5, 5.0, 5.5 and 6.0 GHz) have no fractional pattern and are not counted.

## tt

Both runs were made by hand with `LIZENDO_CORNER=tt build/venv/bin/python -m lizendo.bench model` on this machine, with other simulations sharing it, and took the same seeds (DTC seed 2, detector seed 3).

| figure | dwell 6,656 (commit 7feda92) | dwell 8,192 (commit 14ab80c) |
|---|---|---|
| channels judged in each direction | 25 | 25 |
| channels failed forward, backward | 1 (5.2 GHz), 2 (5.4 and 5.1 GHz) | 0, 1 (5.4 GHz) |
| poincare_gap_mhz | 200 | 100 |
| longest write to locked of a channel judged locked, forward and backward | 14.98 µs (4.1 GHz), 11.52 µs | 14.98 µs (4.1 GHz), 11.52 µs |
| fewest cycles in locked before the next write, channels judged locked | 896 | 2,432 |
| largest move of the averaged error in the tails of locked channels | 0.27 ps | 0.07 ps |
| calibrated channels forward, backward | 19, 18 | 20, 19 |
| spur_dbc | −48.3 dBc at 5.3 GHz, 200 MHz | −48.2 dBc at 5.3 GHz, 200 MHz |
| spur_channels, uncalibrated | 37, 3 | 39, 1 |
| CPU seconds forward, backward | 582, 600 | 706, 721 |
| CPU seconds a microsecond of model time | 1.73, 1.71 | 1.72, 1.70 |

At 8,192 cycles the one failure is the backward hop from 5.5 to 5.4 GHz. It counted band 28 and went back to 27, acquired in five windows, calibrated in one and needed the whole trim search after the short one, so it reached locked 7,040 cycles after its write (band from 0, acquire from 1,152, calibrate from 2,432, trim from 4,480 cycles). The averaged error then moved 9.8 ps in the recorded cycles, 1,152 cycles after locked, while the code table settled. In the run at 6,656 cycles the same hop also counted band 28, went back to 27 and needed the whole trim search. Such a hop needs about 9,340 cycles for a settled tail (7,040 + 2,048 + 250), which this dwell does not give.

The 4.0 GHz cold start read from the forward sweep locked at 10.50 µs with G held at its start word, and the cold start row took its worst time, 21.89 µs, from 5.1 GHz. In a three-channel check with nominal blocks and the tt band table, the first channel of a forward sweep and a cold start at 4.0 GHz run on its own went through the same states at the same times (locked at 11.008 µs) with the same G word, band and trim. The worst spur lies on the 200 MHz harmonic, where the model's divider takes its new ratio 3.8 ps after its own edge (doc/failures/model-retiming-spur-floor.md).

## Processor time

The sweeps are the largest part of the model bench. At 6,656 cycles a hop both directions met the 600 CPU seconds that each direction is given, and cpu_sweeps_s was 1,192 s, which includes about 10 s of reading the records. At 8,192 cycles, 22 % more model time, the two directions took 706 and 721 CPU seconds, over the 600 s, and cpu_sweeps_s was 1,436 s. The model bench at tt took 2,183 CPU seconds in all, of which 747 s were its other parts (blocks, seeds, loop equations, the cold starts at 5.1 and 6.3 GHz and the jitter estimate), so the sweeps add about 1,410 s to a bench that ran the 4.0 GHz cold start instead. The separate 4.0 GHz cold start that the forward sweep replaces took 20 CPU seconds for its 12.5 µs in that check.

## ss_hot

The model bench ran once at ss_hot with 8,192 cycles a hop (commit 14ab80c, by hand, DTC seed 2, detector seed 2).

| figure | forward | backward |
|---|---|---|
| channels judged | 25 | 25 |
| channels failed | 1 (4.1 GHz) | 3 (5.7, 5.6 and 4.1 GHz) |
| write to locked of the failed channels | 18.18 µs | 14.08, 13.57, 14.08 µs |
| cycles in locked before the next write, failed channels | 1,152 (of 10,240) | 1,152, 1,408, 1,152 |
| move of the averaged error in their tails | 4.3 ps | 17.4, 16.5, 5.5 ps |
| calibrated channels | 19 | 17 |
| CPU seconds, and a microsecond of model time | 630, 1.54 | 708, 1.67 |

poincare_gap_mhz was 200 (5.6 and 5.7 GHz), poincare_channels 25, and spur_dbc −48.6 dBc at 6.3 GHz, 200 MHz from the carrier, over 36 calibrated tails with 4 fractional channels left out. Every failed channel reached locked late, through a second calibration window or the whole trim search, and was still settling its code table in the recorded cycles, as at 5.4 GHz at tt. The channels judged locked moved at most 1.45 ps in their tails. cpu_sweeps_s was 1,349 s and bench_cpu_s 1,929 s.

## ff_cold

The model bench ran once at ff_cold with 8,192 cycles a hop (commit 048c211, before the merge that adds lz_ctrl's track output, by hand, DTC seed 2, detector seed 4). Every channel locked in both directions with its tail within 0.07 ps and at least 2,176 cycles in locked, so poincare_gap_mhz was 0 and poincare_channels 25. All 40 fractional tails were calibrated, and spur_dbc was −48.5 dBc at 5.3 GHz, 200 MHz from the carrier. The longest write to locked was 14.98 µs forward (4.1 GHz) and 12.03 µs backward. The directions took 675 and 700 CPU seconds (1.65 a microsecond), cpu_sweeps_s was 1,387 s and bench_cpu_s 2,186 s.

## Long form

`make poincare CORNER=name` runs bench sweep, the same blocks, seeded circuit and sweeps with 16,384 cycles a channel (LONG_DWELL_CYCLES). Before the hops and the mismatch seeds, that form at tt locked every channel in both directions, with at most 17.8 µs from a divide write to locked and a worst spur of −48.8 dBc at 5.8 GHz (200 MHz), at about 4.6 CPU seconds a microsecond. doc/figures/poincare_tt.png shows the map of that run. `make poincare-figure` draws the map from the model bench's run folder (build/local/model/tt/poincare).
