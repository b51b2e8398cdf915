# Logic testbench crashed in vvp on a default argument

## Seen

A copy of the logic testbench that called its state-mask function with one argument stopped with a segmentation fault in vvp before it printed a line. A nine-line module with the same function crashed the same way, from a task and from an initial block, and once printed "Internal error: val.size()=0, expecting >= 3" first.

## Cause

The function's second argument defaulted to the first (`input logic [2:0] second = first`). Icarus 13 compiles this without a warning, and vvp crashes on the call that leaves the argument out.

## Fix

The function has no default argument, and every call gives both states.
