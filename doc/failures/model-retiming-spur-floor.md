# Model: divider retiming sets a spur floor

## Seen

A cold start at 6.3 GHz and tt with a straight delay line and the LMS on gave a fractional spur of −48.8 dBc at 200 MHz and −56.7 dBc at 100 MHz, measured by spur.worst_spur from the divider edges and ratios of the last 8 µs. The same run with the fitted delay line of the worst mismatch seed gave −48.8 dBc, so the delay line did not set the figure.

## Cause

The model's divider takes a new ratio 3.8 ps after its own edge, so the divided phase runs at the old ratio for that time and a divider period does not hold exactly the ratio in VCO cycles. Every change of ratio therefore moves the divider edges by about 0.3 ps, and the spur measurement, which counts exactly the ratio, reads that as VCO phase. A calculation of that edge shift from the recorded ratios gave −48.2 and −56.5 dBc, within 0.7 dB of the run.

## Fix

None yet. The ratio would have to take effect at the divider edge itself in lz_phase or in the deck's retiming. Until then the spur row of the model reads this floor at fractional channels.
