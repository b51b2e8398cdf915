# lz_pfd: sense trim change lifts the arbiter input

## Seen

In the first sense trim, pmos varactors sat on the arbiter's ref input with source and drain straight on the trim inputs. A six-cycle trim run at tt (codes 16, 15, 16, 0, 31, 16, each set while ref_d was low) lifted that input to 0.30 V before the ref_d edge, against a nand trip point near vdd/2.

## Cause

A trim input rises in about 20 ps from the logic's kit inverter. When a varactor turns on under a gate held low by a minimum nmos, its channel charge couples into the gate node faster than the nmos can remove it.

## Fix

Every bit node is reached through a resistor and held by a capacitor, so it moves in tens of picoseconds instead. The same run then gave 20 mV. With the final trim the 34-cycle trim runs gave at most 1.1 mV (tt), 0.9 mV (ss_hot) and 1.9 mV (ff_cold) on either arbiter input before its edge. `trim_cycle` fails a run in which an arbiter input rises above a tenth of vdd before its edge.
