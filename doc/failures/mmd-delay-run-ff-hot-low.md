# Divider delay run too short at ff_hot_low

## Seen

At the ff_hot_low crossing the loop equations stopped before any loop was evaluated, with "divider gave 4 edges in the delay run" from mmd.clock_to_div_delay, which model.from_benches calls for the divider delay at 5.1 GHz (`make crossings`, build/crossings/ff_hot_low/equations, schematic). The band table, the lock band's curve, the delay line and the detector had already run.

## Cause

The delay run lasts four divider periods plus 0.5 ns (8.343 ns at ratio 10), drops the first two div edges as start-up edges and needs three more. At ff_hot_low the divider gave one start-up edge at 0.151 ns, then its first regular edge at 2.528 ns, 12 clock cycles later instead of 10, and regular edges 1.961 ns apart after it (2.528, 4.489 and 6.450 ns, read from delay.txt of that run). The first regular edge thus came 0.567 ns after one divider period, more than the 0.5 ns that the run allows, and the edge it still needed would have fallen at 8.411 ns, 68 ps after the end. Changing the number of dropped edges or of periods does not help, because the run's length follows both (runs with three periods and with one dropped edge stopped the same way, with 5 and 3 edges). The loop equations at ff_hot_low run again with the delay run ending 0.5 ns later got the edge at 8.411 ns and a delay of 61.38 ps that agreed between edges, and went on to their figures.

## Fix

The delay run lasts one divider period more than its start-up and measured periods (lizendo/mmd.py, commit 4529710), instead of 0.5 ns more. At ff_hot_low it then gave 61.38 ps, and at tt 63.85 ps, each from edges that agree (clock_to_div_delay run alone at 5.1 GHz). The equations step at ff_hot_low, run again alone, gave a bandwidth of 7.15 to 8.79 MHz and a lowest margin of 61.0° (doc/crossings.md).
