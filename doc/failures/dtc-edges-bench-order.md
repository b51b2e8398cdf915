# DTC false-edge bench misses a bypassed code latch

## Seen

The first plan of the dtc_edges testbench began with jumps between code 0 and the top code, followed by the segment boundaries. On a copy of the schematic with the code latch held transparent (tests/faults/dtc_latch_bypass.patch), it counted 170 loads switched on a high node at tt and 78 at ss_hot, but no false ref_d edge at either corner.

## Cause

The first change, from 0 to the top code, switches every segment capacitor on at once while the falling edge still travels at the speed of code 0. At ss_hot c6 to c8 dropped from 0.665 V to about 0.09 V 90 ps after the input fell, and out fell early at 160 ps. c6 came back up to 0.55 V, but c7, now loaded by its own segment, rose only to 0.17 V before the true edge arrived, so the output saw one early falling edge and no extra pulse. Every later change found its capacitors left charged, because without the latch they had been switched off while their nodes were still high. Those switch-ons moved a coarse node by 25 mV or less.

## Fix

The plan crosses the segment boundaries upward first, from code 0, and jumps only after the last one. Each boundary b is crossed from b - 1 to b and straight back, then the code moves on to the next boundary, and the plan ends with 0 to top and top to 0 twice each. At 63 to 64 the d6 capacitor is switched on for the first time, at 0 V, while the slow edge of code 63 is still in the fine stages. c6 is pulled low, recovers through its driver and falls again with the true edge, and out shows a false pulse. A capacitor at 0 V is also the normal state in the schematic, where the latch switches loads only on low nodes.

The crossings up to code 127 run first, with every code set 25 ps after in falls, and their delays give the top code from a line through codes 0 and 127. The rest of the plan then runs with the lags of the logic's window, 20 and 30 ps, alternating in pairs, and each direction of the jump sees both. The top code is 511 at tt and ff_cold and 212 at ss_hot, which gives 26 and 14 code changes.

| corner | schematic false_edges | bypassed latch false_edges | bypassed latch hot_switches |
|---|---|---|---|
| tt | 0 | 2 | 15 |
| ss_hot | 0 | 2 | 15 |
| ff_cold | 0 | 2 | 12 |

On the bypassed copy both false edges come from the pulse at 63 to 64, so the first run already fails and the rest of the plan is not run.
