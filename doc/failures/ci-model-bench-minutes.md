# Model bench stopped by its time limit

## Seen

In a run of .ci/run on a clean clone, the model bench at tt printed nothing and its folder ended in the trim run of the phase detector, 29.5 minutes after it started. The bench had no `minutes` entry, so signoff's default of 30 minutes applied. The machine ran the signoff benches beside other simulations at a load of up to 18 on 8 cores.

## Cause

The model bench at tt now also runs the sense steps of core_transfer, the trim's skew per code, eight bank points and a 40 µs cold start, about 2,000 CPU seconds in one process chain, so a loaded machine stretched it past 30 minutes of wall time. The loop bench at tt (45 minutes allowed) had started 18 minutes into the run and was heading past its limit in the same way.

## Fix

The model bench may take 45 minutes and the loop bench 60, and the loop bench comes first in signoff/lizendo.toml so that the longest run starts first. Its CPU time is still over the architecture's 30 minutes a corner (signoff/pending, ci_cpu_time).
