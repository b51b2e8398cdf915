# lz_mmd has no DC operating point

## Seen

The first lz_mmd ratio bench stopped before its transient started. ngspice reported that gmin stepping and source stepping had failed, and every node of the bench, the grounded supply included, read nan. A single TSPC flop in a toggle loop gave the same warnings, although it went on to simulate.

## Cause

In a TSPC flop the output node and the nodes between stacked devices are held only by a device that is off for half of the clock phase. At DC these nodes are set by leakage alone, and the toggle loops of the 2/3 cells feed them back into their own inputs, so the Jacobian is nearly singular and the stepping methods do not converge. The circuit is correct, and the same nodes are driven every clock edge in a transient.

## Fix

The ratio bench starts its transient with `uic`, so every node starts at 0 V with the supplies on. The divider reaches its steady sequence within the first two divider periods at every corner, and the bench discards those periods. Any deck that contains lz_mmd, the whole-loop deck included, must also skip the operating point (`uic`) or give `.ic` values to the flop nodes, because the operating point of the full loop fails in the same way.
