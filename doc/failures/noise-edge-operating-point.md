# noise estimate: no operating point with lz_dtc at mid supply

## Seen

The edge noise deck held the reference node at vdd/2 while it drove lz_dtc. The operating point failed with NaN on every node, also with gmin and source stepping and with rshunt at 1 Tohm.

## Cause

With its input at mid supply every stage of the delay line and its code latch sit in their high-gain region, and newton does not converge there.

## Fix

lz_dtc takes its input from a second kit chain at a rail, and only the first chain's output is held. The held reference node therefore lacks the lz_dtc input load, so its edge figure is low by that share.
