# Known-output check failed on known outputs

## Seen

The first run of the loop testbench reported a failure of the known-output check at the first rising edge after every start, while the printed outputs held no x or z bit.

## Cause

Icarus 13 returns 1 for $isunknown of a concatenation even when every bit is known (`$isunknown({a, b})` with a = 3'b101 and b = 1). On a single vector it answers correctly.

## Fix

The testbenches test a group of outputs with a reduction xor compared against x (`(^{...}) !== 1'bx`), and the reset test compares every bit with `=== 1'bx` and `=== 1'bz`. Both forms were checked on a vector that holds x and z.
