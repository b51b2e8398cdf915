# DTC fine bits on one shared node

## Seen

The first lz_dtc placed the six fine bits (d0 to d5) as binary-weighted switched capacitors on a single chain node, with seven equal segments for d6 to d8 on their own nodes. In the dtc testbench on the schematic at tt, the transfer went backwards at two major carries (63 to 64 by 4.6 ps and 255 to 256 by 4.0 ps). Bits d0 to d3 gave 1.7, 2.3, 3.1 and 3.9 steps instead of 1, 2, 4 and 8, and all six bits together gave 68 steps against 50 for the sum of the bits measured one at a time.

## Cause

The switches of the small bits had one fin. On a lightly loaded node the edge is faster than the time constant of such a switch with its capacitor, so the capacitor is charged only in part while the node crosses its midpoint. Once the large bits slow the node, the same small capacitors count in full. The weights were therefore neither binary nor additive.

## Fix

Every fine bit now has a loaded node of its own, except d0, which shares the d1 node. That node is driven with twice the fins so that the junction and wire load of the d0 switch is worth about one step. Switch fins were raised for the small bits.

With separate nodes the six fine bits together still moved by 5 % against a segment between ss_hot and ff_cold (65.7 steps at ff_cold against 62.7 at ss_hot, dtc testbench, schematic), enough to make 63 to 64 go backwards at ff_cold. A fixed 3 fF on each fine node slows its edge so that the switch keeps up, and cut that spread to under 2 %. The capacitors were then trimmed so that the fine bits sum to a little under 64 steps at ff_cold, where they are heaviest.
