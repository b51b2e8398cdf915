# Highest bandwidth above 16 MHz at ff_cold

## Seen

The model bench gave a highest closed-loop bandwidth of 16.46 MHz at ff_cold against the 16 MHz row, from band 45 on the 4.6 GHz channel at the bottom of the control window (2.80 GHz/V). The margin row held at every corner.

## Cause

lz_lf was sized for a 5 MHz crossover with 1.8 GHz/V and a detector gain equal to the 50 µA pump current. The blocks deliver more than that. At tt the lock band gives 2.09 GHz/V at 5.1 GHz and the detector 0.0617 fC/ps, 1.22 times Icp, so the loop gain sits about 1.4 times above the sizing and the bandwidth at tt lies between 10.5 and 12.9 MHz instead of around 8 MHz. The cold ring adds its higher gain at ff_cold, up to 2.80 GHz/V at the bottom of the window.

## Fix

The filter is solved again with lizendo.loopgain.choose_filter for the measured gains (1.22 times 50 µA, 2.09 GHz/V, N = 10.2), with a crossover of 6 MHz. At that crossover the solved capacitors equal the old ones within 1.2 %, so C1, C2 and C3 stay and only the resistors move. R2 solves to 3.14 kΩ and R3 to 3.08 kΩ, and both are rounded to 3.1 kΩ (from 3.75 and 3.7 kΩ). The lower R2 also moves the filter zero up, so the slow pole of the phase-step tail falls from 152 to 114 ns at tt. The pump stays at code 0 (50 µA), its smallest current. model.nominal takes the same filter with 2.09 GHz/V and a detector gain of 1.22.

Loop equations of the model bench on the schematic block runs, over the lowest and highest band of every channel at the gain extremes over the window. Before is the tree with R2 3.75 kΩ, after the tree of this change.

| corner | figure | before | after | band, channel, vtune of the extreme after |
|---|---|---|---|---|
| tt | lowest bandwidth | 10.48 MHz | 8.37 MHz | 40, 4.3 GHz, 0.500 V |
| tt | highest bandwidth | 12.91 MHz | 10.38 MHz | 19, 6.4 GHz, 0.331 V |
| tt | lowest margin | 58.5° | 62.2° | 19, 6.4 GHz, 0.331 V |
| ss_hot | lowest bandwidth | 7.97 MHz | 6.33 MHz | 30, 4.1 GHz, 0.200 V |
| ss_hot | highest bandwidth | 10.88 MHz | 9.15 MHz | 16, 6.1 GHz, 0.401 V |
| ss_hot | lowest margin | 56.1° | 60.9° | 16, 6.1 GHz, 0.401 V |
| ff_cold | lowest bandwidth | 11.33 MHz | 9.24 MHz | 47, 5.2 GHz, 0.535 V |
| ff_cold | highest bandwidth | 16.46 MHz | 13.21 MHz | 54, 4.0 GHz, 0.200 V |
| ff_cold | lowest margin | 60.0° | 62.3° | 54, 4.0 GHz, 0.200 V |

The before figures at every corner and the after figures at ss_hot and ff_cold come from `python3 -m lizendo.loop equations --corner CORNER --no-sense`, one corner at a time, and the after figures at tt from the model bench at tt. The model bench at ss_hot and ff_cold on the same tree gave the same after figures. The after runs also take the band curves' ends from the band table (doc/failures/model-bench-cpu.md). With the old filter, that alone moved the highest bandwidth by +0.09 MHz at ff_cold and +0.21 MHz at ss_hot and the lowest margin at ss_hot by −0.35°, because the band table's ends differ from a held band's by up to 0.12 %. Before the retune the loop equations on the before runs predicted 6.38 to 8.95 MHz at ss_hot and 9.21 to 13.13 MHz at ff_cold for the new filter.

The bandwidth now lies between 6.33 and 13.21 MHz at the three corners, 58 % above the lower limit and 17 % below the upper one, and the margin is at least 60.9°.

The jitter estimate rises with the lower bandwidth, because the ring sets it. At ss_hot it went from 2.35 to 2.43 ps with the loop bandwidth at the lock point from 10.28 to 8.39 MHz (noise.jitter_figures with the loop equations' parameters at ss_hot, estimate from .noise and the ring's impulse sensitivity), and at tt from 1.75 to 1.82 ps (model bench). At ff_cold the ring noise deck stops, so no jitter is estimated there.

The pump bench after the change gave an Icp·R2 error of +0.40 % at tt (−0.53 % and +1.17 % with the supply stepped down and up), −1.48 % at ss_hot and +1.30 % at ff_cold (schematic). The error does not depend on R2, because the design product takes the R2 of the netlist.

On transistors at tt (bench loop, full deck, schematic) the 20 ps step now gives a lock error of 1.33 ps against 0.95 ps before, a step agreement with the model of 6.1 % against 4.8 %, and the same power of 3.78 mW. The phase error averaged over the fractional period passes zero at 54 ns instead of 46 ns and reaches −3.3 ps at 98 ns instead of −3.2 ps at 74 ns, so the tail that the lock row judges is later and the deck runs 220 ns instead of 200 ns (doc/failures/loop-bench-cpu.md).
