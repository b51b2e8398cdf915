# lz_outbuf: trunk clock does not swing above 6 GHz

## Seen

In the first vco bench at tt, band 0 ran at about 12 GHz at the VCO output while the 200 fF clock trunk stayed between 0.2 V and 0.3 V. The frequency measured on the trunk was therefore missing.

## Cause

The last inverter had 24 fins. Its output resistance with the 200 fF trunk gave a time constant of about 80 ps, which is longer than half a period above 6 GHz.

## Fix

The trunk driver has 64 fins, with a 16-fin stage in front of it, so the edges into 200 fF are about 20 ps. The bench takes the frequency of every band at the VCO output, because bands above the output range still run faster than the trunk can follow. Duty cycle and buffer power are measured on the trunk in the band nearest 5.1 GHz.
