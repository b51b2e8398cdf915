# Model: end measures out of interval on a 30 µs cold start

## Seen

Two cold starts at 6.3 GHz and tt, 30 µs long with the LMS on, ran to the end and wrote edges.vcd up to 30.039 µs, but every `meas tran ... find ... at` of the deck, placed 1 ps before the stop time, failed with "out of interval". spice.run treats the error lines as a failed run.

## Cause

Not traced yet.

## Fix

The spur runs (spur.model_spur) leave the end measures out of their deck, because they read only edges.vcd, and expect the point count alone. The deck itself is unchanged.
