# Divider delay run too short at ff_hot_low

## Seen

At the ff_hot_low crossing the loop equations stopped before any loop was evaluated, with "divider gave 4 edges in the delay run" from mmd.clock_to_div_delay, which model.from_benches calls for the divider delay at 5.1 GHz (`make crossings`, build/crossings/ff_hot_low/equations, schematic). The band table, the lock band's curve, the delay line and the detector had already run.

## Cause

The delay run lasts four divider periods plus 0.5 ns (8.343 ns at ratio 10) and drops the first two div edges as start-up edges. At ff_hot_low the divider gave one start-up edge at 0.151 ns, then its first regular edge at 2.528 ns, 12 clock cycles later instead of 10, and regular edges 1.961 ns apart after it (2.528, 4.489 and 6.450 ns, read from delay.txt of that run). The fourth regular edge would fall at 8.411 ns, 68 ps after the end of the run, so after the two dropped edges only two were left where three are needed. With a single start-up edge the first regular edge must come by 2.46 ns for three to remain, and the first divider cycle from 0 V, two clock cycles longer than the ratio at this crossing, made it 68 ps late.

## Fix

Not mended yet. The delay run should drop start-up edges by their spacing, keeping the edges from the first one that lies a whole number of clock periods after its predecessor, or run one divider period longer. Until then the crossing has no bandwidth or phase margin at ff_hot_low.
