# DTC delay that seemed to depend on the code before it

## Seen

The dtc_edges testbench printed a history figure, the largest spread of one code's delay over its visits from different codes before it. At ss_hot it gave up to 2.8 ps, with delays after large code jumps shorter than after small steps, which would have been a memory of the delay line that the logic's code table cannot see.

## Cause

The figure came from the time step, not from the circuit. Those runs used a fixed largest step of 2.9 ps, whose error on a delay (up to 2 ps) depends on where the steps fall on each edge and so changes from cycle to cycle. The same history plan on a fine step shows no memory.

The history trace (`python -m lizendo.dtc history --top CODE`, schematic) runs the codes the logic sets for the modulus 5 with every accumulator step from 1 to 4, three fractional periods each, with the code changed about 25 ps after ref falls, and then every code twice in a row. It compares each accumulator value's delay over the periods after the first (periodic spread) and against the same code run after itself (history).

| corner | time step | top code, steps run | periodic spread | history | where |
|---|---|---|---|---|---|
| tt | code table runs (50 GHz guard) | 511, 1 to 4 | 0.046 ps | +0.049 ps | step 1, acc 1, code 383 |
| ss_hot | code table runs (50 GHz guard) | 211, 1 to 4 | 0.038 ps | +0.043 ps | step 2, acc 1, code 158 |
| ss_hot | fine (0.5 ps largest step) | 211, 2 | 0.0001 ps | +0.0011 ps | step 2, acc 1, code 158 |
| ff_cold | code table runs (50 GHz guard) | 511, 1 to 4 | 0.098 ps | −0.068 ps | step 4, acc 1, code 383 |

A by-hand run of bench/dtc.sp on the fine step at ff_cold (schematic), with code 100 entered from 0, 63, 64, 100, 255, 256, 300 and 511 and code 300 from 0, 100, 300 and 511, gave 212.519 to 212.525 ps and 338.688 to 338.692 ps.

## Fix

None needed in the block. Each accumulator value repeats with the same code before it every fractional period, so whatever the line remembers is a static offset of that accumulator value, which the logic's per-accumulator code table takes out with the INL. At the loop's code sequence for M = 5 that offset is 0.001 ps on the fine step at ss_hot, and below 0.07 ps at every corner on the code table step, which is the noise of that step. The dtc_edges testbench no longer prints a history figure, because its time step holds odd events, not delays.
