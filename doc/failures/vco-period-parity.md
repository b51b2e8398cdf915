# vco bench: frequency set by the parity of the measured periods

## Seen

The data of a whole tt run, measured again over 2 or 4 periods instead of 3, moved nearly every point by about 400 ppm, up or down. The worst overlap went from 171.1 % to 174.3 % of the band spacing, the tuning range from 2.686 to 2.714 spacings, and the gain across the window at the 5.1 GHz band from 2.032 to 2.047 GHz/V. Measurements over 2 and 4 periods agreed within 0.05 %.

## Cause

lz_mmd divides the ring by 8 in the bench, and its first cell loads alternate ring cycles differently. The periods therefore alternate by 0.24 % at band 0 and 0.16 % at band 63 (tt). Three periods hold two of one kind and one of the other, and the stop time of a run decided which, so each point moved by a sixth of that step. The figures that take differences between points (overlap, tuning range, gain) moved by 1 to 2 %.

## Fix

The frequency is taken over 2 periods, and the settling check covers those and the 2 periods before them. Pairs of periods still differ by about 10 ppm from pair to pair, so the runs at the 5.1 GHz band, whose gain figures take differences of about 1 %, span 8 periods, one whole cycle of the divider.
