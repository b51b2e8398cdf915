# Model: end measures out of interval on a 30 µs cold start

## Seen

Two cold starts at 6.3 GHz and tt, 30 µs long with the LMS on, ran to the end and wrote edges.vcd up to 30.039 µs, but every `meas tran ... find ... at` of the deck, placed 1 ps before the stop time, failed with "out of interval". spice.run treats the error lines as a failed run.

## Cause

ngspice reads the time of a meas in .control to six significant digits, so 1 ps before a stop above about 10 µs rounds onto the stop itself, past the last time point (model-end-measure-digits.md).

## Fix

model.deck places the end measurements with end_probe, and spur.model_spur runs the deck as it is. The spur runs first left the end measures out of their deck, which the fix in the deck made unnecessary.
