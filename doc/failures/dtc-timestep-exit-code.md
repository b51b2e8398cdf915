# DTC runs stop on a timestep too small without a retry

## Seen

At ff_cold the first probe run of the dtc_edges testbench (code 0 to 1, 2.9 ps largest step) stopped with "Timestep too small" at 1.265 ns, trouble with node ref_in, and the bench ended with an error instead of rerunning at a shorter step. The same deck stopped at 1.264 ns with steps of 2.5 and 2.7 ps, and completed with 1.9, 2.3 and 3.1 ps. The log also warned of a singular matrix at n.xload.nrw1#t, an internal node of the dummy-gate device Nrw1 in the lz_pfd load, whose terminals all sit at vdd.

## Cause

After this stop ngspice exits 1, so the error raised for the run names only the exit code, and the retry in lizendo/dtc.py looked for "timestep too small" in that message alone. Why the step collapses at that instant was not traced yet. It depends on the step size, as in the other timestep stops of these decks.

## Fix

A failed dtc run now reads its own log, and on a timestep too small it reruns the whole deck at the next step of its list (0.9 then 0.7 ps for the fine runs, 2.9, 2.3 then 1.9 ps for the coarse runs). A stop at the last step still fails the bench. The rerun replaces the failed run entirely, so no part of a failed run enters a figure.
