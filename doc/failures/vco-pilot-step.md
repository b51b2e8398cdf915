# vco bench: pilot run at a finer step than its band

## Seen

At tt the bottom point of the 5.1 GHz band (band 18 at vtune = 0.2 V) came from a pilot at 1 ps steps, while the point 50 mV above it came from a run at 2.5 ps. The same point gives 4.84856 GHz at 1 ps and 4.84629 GHz at 2.5 ps, 470 ppm apart, so kvco_low read 1.307 GHz/V where runs at one step give 1.353 GHz/V. Band 0 at the bottom of the window read 400 ppm high in the band table for the same reason, and every single-point call and the first vtune of every oscillator fit in the model bench came from such a pilot.

## Cause

The pilot ran at 1 ps because the period was not known before it, and its result was kept as a measurement. The truncation error of the transient depends on the steps per cycle, so points of one band at different steps do not share it.

## Fix

A pilot runs at STEP_MAX and stands only where its band's step is STEP_MAX, and otherwise the point runs again at its band's step. Every point of a band runs at one step, interpolated in band code from the slowest points of the end bands. The runs of the gain figures are sized from the band table, so they need no pilot.
