# Sweeps outside CI

The Poincaré sweeps and the spur over every channel take about an hour of one processor for each direction at a corner, so they run as `make poincare CORNER=name` and not in CI. The target runs bench sweep (lizendo/loop.py), which makes the model bench's block runs at the corner, the band table, four seeded DTC mismatch runs (seeds 1 to 4) whose worst INL sets the model's delay line (lizendo/mismatch.py), then the forward and the backward sweep on two workers (lizendo/poincare.py, model/README.md) and the spur of every calibrated channel tail (lizendo/spur.py). Each figure below is from the model.

## tt

The first sweep at tt ran before the DTC mismatch step was added to bench sweep, so its delay line is the fit to the nominal lz_dtc at the loop's timing. The python process that ran it was stopped after the decks were written, and the two decks were then run by hand with `ngspice -b sweep.sp` in their folders, and judged with lizendo.poincare.read_sweep, poincare.gap and loop.spur_figures, the same functions that bench sweep calls.

| figure | forward (4.0 to 6.4 GHz) | backward (6.4 to 4.0 GHz) |
|---|---|---|
| channels judged | 25 | 25 |
| channels that failed | none | none |
| channels ending in cal_fail | 0 | 0 |
| longest time from a divide write to locked | 17.3 µs | 17.8 µs |
| model time and CPU | 819 µs, 3733 s | 819 µs, 3857 s |

The widest interval without lock is 0 MHz (poincare_gap_mhz) over 25 channels in each direction (poincare_channels).

The worst fractional spur over the 50 calibrated tails is −48.8 dBc at 5.8 GHz, 200 MHz from the carrier. That level is set by the model's divider, which takes a new ratio 3.8 ps after its own edge (doc/failures/model-retiming-spur-floor.md), so it is a floor of the model and not a figure of the DTC. The spur row also needs the DTC's mismatch, which this run did not carry, so it stays in signoff/pending.

doc/figures/poincare_tt.png shows the phase error of reference period n + 1 against period n over both sweeps at tt, for every cycle with the loop closed; `make poincare-figure POINCARE_RUN=folder` draws it from a sweep's run folder.

## ss_hot and ff_cold

Not run yet.
