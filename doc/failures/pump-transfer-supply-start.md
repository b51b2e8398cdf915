# lz_cp: transfer run started without a supply value

## Seen

At tt with the pump at code 0 (50 µA) and the output at 0.35 V, a transfer run started from the bias and pump operating point gave -0.15 fC at zero phase error and a gain of 0.004 fC/ps. The same deck started from its own operating point gave +0.12 fC and 0.060 fC/ps. reset_pulses, whose charge then set the up width of the model, used the first start.

## Cause

The run starts with `uic` and `.ic` values for the bias and pump nodes, but the supply had none. The 5 pF compensation capacitor of lz_cp, between pgate and vdd, then starts as if vdd were at 0 V, and the source stays far from its current for the whole run.

## Fix

With v(vdd) given an initial value with the other nodes, as the loop deck does, the same start gave +0.117 fC and 0.060 fC/ps at code 0, and -0.26 ps of offset at code 2, which agrees with the runs from an operating point. The model now takes its detector from core_transfer instead, whose core runs start with both supplies and the bias and pump nodes given initial values, and reset_pulses was removed.
