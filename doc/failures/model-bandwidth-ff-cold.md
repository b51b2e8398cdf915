# Lowest bandwidth at ff_cold below 4 MHz

## Seen

The model bench printed a lowest closed-loop bandwidth of 3.33 MHz at ff_cold against the 4 MHz row, while the loop equations at 0.85 GHz/V (band 32 at the bottom of the window) and N = 10.3 give 4.8 MHz, so that band does not set it.

## Cause

The loop equations of the model bench at ff_cold, run alone on the schematic blocks (`python3 -m lizendo.loop equations --corner ff_cold --no-sense`), give 3.34 MHz for the rows as they were (the window ends, the detector gain of the 5.1 GHz lock voltage, 0.0780 fC/ps). It comes from band 28 on the 6.2 GHz channel (N = 12.4), the lowest band that still covers that channel, at the bottom of the window, where the cubic through its tuning points has 0.66 GHz/V. Its gain there is lower than band 32's, and the channel's divide ratio is 20 % higher, which together put the bandwidth below the row. The same band and end give the lowest margin, 52.6°, because the crossover then falls towards the filter zero.

With the detector gain taken at the same vtune (0.0725 fC/ps at the bottom of the window) and the gain extremes over the whole window, the lowest bandwidth is 3.16 MHz and the lowest margin 51.4°, both at band 28, 6.2 GHz and 0.200 V. The highest bandwidth is 15.01 MHz at band 46 on the 4.0 GHz channel at 0.398 V (2.03 GHz/V).

## Fix

The ring scaled to its power budget keeps its gain at the bottom of the window at cold. With it the lowest bandwidth at ff_cold was 11.33 MHz (band 40, 5.8 GHz, 0.535 V), and 9.24 MHz after the filter was solved again for the measured gains (python3 -m lizendo.loop equations --corner ff_cold --no-sense, schematic blocks and loop equations, doc/failures/model-bandwidth-high-ff-cold.md).
