# Bandwidth and margin taken at the window ends only

## Seen

The bandwidth and margin rows took each covering band's tuning gain at the two ends of the control window. Band 18 at tt gave 1.35 and 1.90 GHz/V there (bench vco) and 2.40 GHz/V at the 5.1 GHz lock point (bench loop). The noise estimate's loop at that point had 13.5 MHz, while the rows printed a largest bandwidth of 9.7 MHz, and at ss_hot the loop equations at 2.5 GHz/V gave 52.6° against a smallest margin of 56.2° printed.

## Cause

The ring's tuning gain peaks inside the window, so the largest loop gain, with the highest bandwidth and the lowest margin, lies where the rows did not look. At tt the peak of band 25 lies at 0.378 V with 2.07 GHz/V, against 1.38 GHz/V at the top end, and the detector gain rises from 0.0574 fC/ps at the bottom of the window to 0.0623 fC/ps at the top (python3 -m lizendo.loop equations --corner tt, schematic blocks, loop equations).

## Fix

The loop equations now take, for the lowest and highest band covering each of the 25 channels, the cubic through the band's tuning points and the detector gain interpolated at the same vtune, and evaluate the loop at the lowest and highest loop gain over the window, with half a reference period of sampling delay (model/README.md, Loop equations). The bench prints the band, channel, vtune and oscillator gain of the lowest and highest bandwidth and of the lowest margin, and the same loops at the window ends alone (ends_ figures), which reproduce the rows as they were.

| corner | figure | window ends (as before) | extremes over the window | band, channel, vtune, gain of the extreme |
|---|---|---|---|---|
| tt | lowest bandwidth | 4.80 MHz | 4.55 MHz | 13, 6.3 GHz, 0.200 V, 1.13 GHz/V |
| tt | highest bandwidth | 9.69 MHz | 15.00 MHz | 25, 4.0 GHz, 0.378 V, 2.07 GHz/V |
| tt | lowest margin | 61.7° | 56.2° | 25, 4.0 GHz, 0.378 V, 2.07 GHz/V |
| ff_cold | lowest bandwidth | 3.34 MHz | 3.16 MHz | 28, 6.2 GHz, 0.200 V, 0.66 GHz/V |
| ff_cold | highest bandwidth | 8.45 MHz | 15.01 MHz | 46, 4.0 GHz, 0.398 V, 2.03 GHz/V |
| ff_cold | lowest margin | 52.6° | 51.4° | 28, 6.2 GHz, 0.200 V, 0.66 GHz/V |
| ss_hot | lowest bandwidth | 7.18 MHz | 6.61 MHz | 5, 6.2 GHz, 0.200 V, 1.61 GHz/V |
| ss_hot | highest bandwidth | 10.83 MHz | 13.83 MHz | 13, 4.1 GHz, 0.359 V, 2.09 GHz/V |
| ss_hot | lowest margin | 56.2° | 50.9° | 13, 4.1 GHz, 0.359 V, 2.09 GHz/V |

The figures come from `python3 -m lizendo.loop equations` at each corner on the tree of this change (at ss_hot and ff_cold with `--no-sense`), schematic blocks and loop equations. The window-end figures reproduce the rows of the last signoff run within 0.02 MHz and 0.1°. At tt and ff_cold the highest bandwidth comes within 1 MHz of the 16 MHz row, at ff_cold the lowest bandwidth stays below the 4 MHz row (doc/failures/model-bandwidth-ff-cold.md), and at ss_hot the margin keeps 0.9° over the 50° row, with the detector gain there at 0.0464 fC/ps at the bottom of the window and 0.0512 fC/ps at its top.
