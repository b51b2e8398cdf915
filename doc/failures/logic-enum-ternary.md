# Conditional between two states refused by Icarus

## Seen

The first build of the complete lz_ctrl passed `verilator --lint-only -Wall` but stopped in Icarus 13 with "This assignment requires an explicit cast" on the line that chose between calibrate and locked at the end of the trim search.

## Cause

The line assigned `cond ? STATE_CALIBRATE : STATE_LOCKED` to the enum-typed state_next. Both operands have the enum type, which the language allows, but Icarus 13 types the result of the conditional as a plain vector and refuses to assign it to an enum without a cast.

## Fix

The choice is written as two if branches, each assigning one state constant, so the RTL builds in Icarus, Verilator and yosys without a cast.
