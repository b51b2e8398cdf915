# DTC false-edge bench misses a bypassed code latch

## Seen

The first plan of the dtc_edges testbench began with jumps between code 0 and the top code, followed by the segment boundaries. On a copy of the schematic with the code latch held transparent (tests/faults/dtc_latch_bypass.patch), it counted 170 loads switched on a high node at tt and 78 at ss_hot, but no false ref_d edge at either corner.

## Cause

The first change, from 0 to the top code, switches every segment capacitor on at once while the falling edge still travels at the speed of code 0. At ss_hot c6 to c8 dropped from 0.665 V to about 0.09 V 90 ps after the input fell, and out fell early at 160 ps. c6 came back up to 0.55 V, but c7, now loaded by its own segment, rose only to 0.17 V before the true edge arrived, so the output saw one early falling edge and no extra pulse. Every later change found its capacitors left charged, because without the latch they had been switched off while their nodes were still high. Those switch-ons moved a coarse node by 25 mV or less.

## Fix

The plan now crosses the segment boundaries upward first, from code 0. At 63 to 64 the d6 capacitor is switched on for the first time, at 0 V, while the slow edge of code 63 is still in the fine stages. c6 is pulled low, recovers through its driver and falls again with the true edge, and out shows a false pulse. With that order the bypassed copy gives false_edges = 4 at tt, 4 at ss_hot and 2 at ff_cold, and the schematic with its latch gives 0 at every corner. A capacitor at 0 V is also the normal state in the schematic, where the latch switches loads only on low nodes.
