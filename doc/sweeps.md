# Poincaré sweeps and spur

The model bench runs a forward sweep (4.0 to 6.4 GHz) and a backward sweep (6.4 to 4.0 GHz) over the 25 channels of the 100 MHz raster at every corner, as two workers, and prints poincare_gap_mhz, poincare_channels and spur_dbc from them. Both sweeps take the seeded circuit of the cold starts: the delay line of the DTC mismatch seed with the largest INL at the corner and the detector of the worst detector seed (the seeds that the bench runs once for the cold starts). Each run boots as a cold start with the start gain 10 % below the ideal gain, and lz_ctrl then takes every later channel through its own channel hop on a divide write. The deck, the verdict on each channel and the printed figures are described in model/README.md. Every figure below is from the model.

## Channel timing

The first channel of a run is a whole cold start, as long as cold_start runs it. Every later channel is a hop and runs a fixed count of reference cycles from its divide write: DWELL_CYCLES (9,216 cycles, 18.4 µs) for a fractional channel and INTEGER_DWELL_CYCLES (4,096 cycles) for an integer one. The forward sweep reads G through its first channel, which is then the cold start at 4.0 GHz of the cold start row, so the model bench does not run that cold start on its own.

| channel | reference cycles |
|---|---|
| first, integer (4.0 GHz) | 6,260 |
| first, fractional (6.4 GHz) | 15,540 |
| fractional hop | 9,216 |
| integer hop (4.5, 5.0, 5.5 and 6.0 GHz) | 4,096 |
| first fractional hop after an integer cold start (4.1 GHz forward) | 9,216 + 2,048 |
| forward run, in all | 209,012 (418.0 µs) |
| backward run, in all | 211,124 (422.2 µs) |

The counts follow from lz_ctrl's hops (doc/lz_ctrl.md). A fractional hop reaches locked 4,226 cycles after its write when it keeps the band, 4,802 when it steps to the neighbouring band and 5,378 at two bands, each with one calibration window and the short trim search of three 192-cycle steps. A hop that needs a second calibration window, a fifth acquire window or the re-centred trim search takes up to about 7,400 cycles. The code table then settles within about 1,040 cycles, and the last 250 cycles are recorded. An integer hop reaches locked within 2,178 cycles and has no table to settle. A hop from an integer cold start calibrates G from its start value, which takes a second window, so that channel gets one window more.

Shorter dwells failed channels that had locked, because the table was still settling in the recorded cycles (doc/failures/model-sweep-dwell.md).

## Calibrated channels and the spur

A channel counts as calibrated when it locked on a fractional ratio and its status word ends with cal_done and without cal_fail. The spur is the worst fractional spur over the recorded tails of the calibrated channels of both sweeps, 40 tails when every channel locks (20 fractional channels in each direction). A fractional channel that locked without a calibration fails the figure. A channel that did not lock is counted in spur_channels_uncalibrated and is judged by the gap row. The five integer channels (4.0, 4.5, 5.0, 5.5 and 6.0 GHz) have no fractional pattern and are not counted.

## Results

The figures below are from the model bench in the CI run of commit cf265b7 (`signoff run signoff/lizendo.toml`, build/signoff/lizendo/spec/model/CORNER/command.log). The run of commit 0dfc7e4 before it, with the same model and blocks, gave the same figures. Both sweeps at a corner take the worst DTC seed (seed 2 at every corner) and the worst detector seed (3, 2 and 4 at tt, ss_hot and ff_cold).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| channels judged in each direction (poincare_channels) | 25 | 25 | 25 |
| channels failed, forward and backward | 0, 0 | 0, 0 | 0, 0 |
| widest interval without lock (poincare_gap_mhz) | 0 MHz | 0 MHz | 0 MHz |
| longest write to locked of a hop, forward and backward | 13.70, 10.75 µs | 14.85, 15.36 µs | 15.36, 11.26 µs |
| fewest cycles in locked before the next write, forward and backward | 1,664, 1,344 | 1,664, 1,536 | 1,344, 1,088 |
| largest move of the averaged error in a recorded tail | 0.06 ps | 0.96 ps | 0.06 ps |
| calibrated channels, forward and backward | 20, 20 | 20, 20 | 20, 20 |
| worst fractional spur (spur_dbc) over 40 tails | −48.3 dBc at 6.3 GHz | −48.6 dBc at 4.8 GHz | −48.7 dBc at 5.7 GHz |
| its offset from the carrier | 200 MHz | 200 MHz | 200 MHz |

The worst spur lies on the 200 MHz harmonic at every corner, where the model's divider takes its new ratio 3.8 ps after its own edge (doc/failures/model-retiming-spur-floor.md). It is a floor of the model, about −48.8 dBc, not a figure of the DTC or the code table. The spur row (−30 dBc) and its stretch (−35 dBc) are met with 13 dB to spare.

doc/figures/poincare_tt.png shows the phase error of reference period n + 1 against period n over both sweeps at tt, for every cycle with the loop closed, drawn by `make poincare-figure POINCARE_RUN=build/signoff/lizendo/spec/model/tt/poincare` from that CI run.

## Processor time

Each direction is one ngspice run of about 420 µs of model time on its own worker. In the CI run of cf265b7 the directions took 580 to 593 CPU seconds, 1.39 to 1.41 a microsecond, and the sweeps 1,183, 1,177 and 1,180 CPU seconds at tt, ss_hot and ff_cold (cpu_sweeps_s), the largest part of the model bench. The run of 0dfc7e4 took 1.70 to 1.79 CPU seconds a microsecond for the same decks.

## Long form

`make poincare CORNER=name` runs bench sweep, the same blocks, seeded circuit and sweeps with 16,384 cycles a fractional channel (LONG_DWELL_CYCLES) and 4,096 an integer one, outside CI. It was not run with the hops. Before the hops and the mismatch seeds, a sweep of 16,384 cycles on every channel at tt locked every channel in both directions, with at most 17.8 µs from a divide write to locked and a worst spur of −48.8 dBc at 5.8 GHz (200 MHz), at about 4.6 CPU seconds a microsecond.
