# lz_mmd divided by 4 at 4 GHz, ff_hot_low

## Seen

At the ff_hot_low crossing the divider passed every ratio at 8.32 GHz but divided by 4 instead of 10 at 4.0 GHz. The third 2/3 cell (clocked by q1_1) toggled its output on every input edge, so div followed q1_1.

## Cause

In the first stage of each TSPC flop the clocked pmos sat at vdd and the data pmos sat at node a. Just after the rising clock edge the flop output fell, which opened a data pmos through the toggle feedback. The middle node, which had been precharged to vdd while the clock was low, then shared its charge with node a and lifted it to about 0.23 V. At the fast corner and 125 C this half-opened the stage-2 nmos, and during the 0.5 ns high phase of q1_1 it discharged node b far enough to flip the output back. At 8.32 GHz the high phase was too short for this to happen.

## Fix

The clocked device of the first stage was moved next to node a in every flop (the nmos in the falling-edge flops), so node a is isolated while the flop holds. No device was added. The ratio bench is run at 4.0 GHz at ff_hot_low in addition to the 8.32 GHz runs to cover this case.
