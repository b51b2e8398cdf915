# Table offsets read back wrong in the logic testbench

## Seen

The first version of the testbench read the five table offsets with a loop that passed each array element as the output argument of the reading task. It printed 0,1,x,x,4 where the register port held 1,7,4,4,0, read by the same task one entry at a time.

## Cause

Not traced yet. The loop and the nested register tasks wait on clock edges; a short module with the same pattern of an automatic task, a loop variable and an array element as output argument gives the right values in Icarus 13.

## Fix

Each entry is read into an integer and copied into the array.
