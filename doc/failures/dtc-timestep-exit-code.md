# DTC runs stop on a timestep too small

## Seen

At ff_cold the first probe run of the dtc_edges testbench (code 0 to 1, 2.9 ps largest step) stopped with "Timestep too small" at 1.265 ns, trouble with node ref_in, and the bench ended with an error instead of rerunning at a shorter step. The same deck stopped at 1.264 ns with steps of 2.5 and 2.7 ps, and completed with 1.9, 2.3 and 3.1 ps.

When the testbench was rewritten for fewer time points, runs with a largest step of 10 to 50 ps stopped the same way at tt, each time a few ps after a slow loaded node had let the step grow and the next stage began to switch: at 5.26 ns on c6 and c7 (code 64), at 2.40 ns in the read clock of lz_pfd, at 7.40 ns when the code latch opened at ff_cold. A run with the reference chain and the delay line replaced by plain inverters without parasitics stopped at the same instant, so neither the kit cells nor the reference source cause it.

## Cause

After ngspice exits 1, the error raised for the run named only the exit code, and the retry in lizendo/dtc.py looked for "timestep too small" in that message alone.

The stop itself is a NaN. With `set ngdebug` ngspice reports "non-convergence, node ref_in is nan" on every retry: the first node it checks is already NaN, so the whole solution is. BSIM-CMG as compiled for OSDI has no voltage limiting, so a Newton iterate on a step during which a stage switches can reach voltages where the model returns NaN. ngspice starts each retry at a shorter step from the last iterate, which holds the NaN, so cutting the step never recovers, and the run stops at a step of about 1e-22 s. Tolerances (abstol, vntol, itl4, gmin, rshunt) did not help. Only shorter steps did, and only where something switches.

## Fix

A failed run reads its own log, and on a timestep too small it reruns the whole deck with the next settings of its list. A stop on the last settings still fails the bench, and the rerun replaces the failed run entirely, so no part of a failed run enters a figure.

bench/dtc.sp carries a step guard: two dummy nodes that carry a sine while an edge travels the line or a code bit waits in the latch, and rest at 0 otherwise. Its truncation error holds the step to 2 to 3 ps while anything switches, and lets it grow to 50 ps in the idle parts of the cycle. The guard draws no current from the circuit. A rerun doubles the guard's frequency. With the guard at 50 GHz and the tolerances of the code table runs (reltol 1e-3, chgtol 1e-17) no run has stopped at any corner. The false-edge bench needs no accuracy, so its guard frequency scales with the corner's speed, from 50 GHz (40 GHz while the line rises) at ff_cold down to 19 GHz at ss_hot. Two cheaper settings stopped at ff_cold: reltol 2e-3 with a 40 GHz guard when the latch opened after steps of 4 ps, and a 25 GHz guard while the line rose when out switched after the slow node c12, after steps of 5 to 6 ps.

The operating point can end in NaN the same way. Without rshunt, the dummy-gate devices of lz_pfd whose terminals are all tied together (Nrd1, Nrd2) leave their internal node #t singular, gmin stepping fails and source stepping takes about 3,300 iterations. With rshunt=1e12 the nominal block converged in about 400 iterations, but seed 1 at ff_cold failed every homotopy with NaN on all nodes. With rshunt=1e9 (1 nS a node, 0.7 nA at vdd against edge currents of tens of µA) the operating point converged in 230 to 710 iterations at tt, ss_hot, ff_cold, ss_cold and ff_hot_low, for the block and seeds 1 to 6 with code 0 set and for the block and seeds 1 to 4 with codes 16, 127, 192 and 448 (by-hand runs).
