# lz_outbuf: trunk clock does not swing

## Seen

In the first vco bench at tt, band 0 ran at about 12 GHz at the VCO output while the 200 fF clock trunk stayed between 0.2 V and 0.3 V. After the driver was raised to 64 fins, the trunk at ss_hot still rose for about 90 ps and peaked at 0.60 V at 5.0 GHz, and its duty cycle was 35.7 % against 52 % at the VCO output.

## Cause

An ASAP7 fin delivers only about 15 µA at ss_hot, 0.665 V and 125 °C. The 240 fF of trunk at that corner needs several milliamperes for edges much shorter than half a period, and the slow pmos edge shifted the threshold crossings.

## Fix

lz_outbuf has three stages with a taper of four (12 and 18, 64, then 256 and 288 fins). The first stage has a wider pmos to offset the 52 % high time of the ring output, because the chain inverts. The duty cycle at the band nearest 5.1 GHz is 49.5 % at tt and 51.2 % at ss_hot (vco bench, schematic). The bench takes the frequency of every band at the VCO output, because bands above the output range still run faster than the trunk can follow.
