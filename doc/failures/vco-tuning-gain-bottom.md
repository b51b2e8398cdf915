# lz_vco: oscillator gain collapsed at the bottom of the window

## Seen

With a 3-fin slvt tuning device and no degeneration, the band nearest 5 GHz at tt had a gain of 1.2 GHz/V at vtune = 0.2 V and 3.8 GHz/V at vdd - 0.2 V. At ss_cold the ratio between the two ends was about 3.6. The loop gain window of 0.55 to 1.7 times nominal cannot absorb that together with the corners.

## Cause

At 0.2 V the tuning device is near its threshold, so its current rises faster than linearly across the window.

## Fix

The tuning device is wider (6 fins) and has a 5.3 kΩ source resistor. The resistor limits the transconductance at the top of the window while the wider device raises it at the bottom. The gain at tt is now 1.30 GHz/V at the bottom and 1.89 GHz/V at the top, at 5.13 GHz (vco bench, tt, schematic).
