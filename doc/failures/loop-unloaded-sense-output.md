# Transistor loop stopped with a time step too small

## Seen

A transistor lock run stopped at 24.6 ns with "timestep too small" while early fell.

## Cause

early and div drove only XSPICE bridges in the deck, so their edges had no load.

## Fix

Both are loaded with the logic's kit input inverter, as on the chip.
