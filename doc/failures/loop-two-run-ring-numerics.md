# Ten-cycle run drifting from the settling run

## Seen

With the start fixed (loop-two-run-initial-kick.md), the ten-cycle run at ss_hot started 0.1 ps from the settling run's first error and then drifted by about 2 ps a cycle, to −27 ps after ten cycles. Its ring ran at 196.31 ps a period, while the free run that gave the ring and divider nodes ran at 196.08 ps at the same vtune.

## Cause

The free run had a step ceiling of 2 ps and no XSPICE device, so ngspice kept its trtol of 7, while the ten-cycle deck runs at 4 ps with trtol 1 because of its bridges and d_cosim. The ring's frequency follows the step control by a few MHz (loop-transistor-steps.md), and the behavioural oscillator had been moved to the frequency of the first free run. That run, at the model's lock vtune, put the ring 6.20 MHz above the model with 2 ps and trtol 7, and 0.20 MHz above it with 4 ps and trtol 1.

## Fix

bench/ring_free.sp sets trtol to 1, and every free run takes the step ceiling of the ten-cycle deck at its corner. The next run at ss_hot put the first divider edge 0.35 ps from the one the settling run had due, and its errors stayed between −7.9 and −2.7 ps over the ten cycles, as in the settling run's pattern. The free run at the settled vtune then ran 0.14 MHz from the behavioural oscillator.
