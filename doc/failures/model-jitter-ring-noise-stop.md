# Jitter estimate stopped in the ring noise at ff_cold

## Seen

The model bench at ff_cold stopped in the jitter estimate, after the cold starts, with "Transient op failed, timestep too small" in the ring's noise deck at the third frozen point of its cycle (noise.ring_noise, band 36, vtune 0.396 V, the lock point that the band table gave). The bench printed no ring_l_1mhz_dbc, ring_isf_linearity_pct or jitter_ps. The ring's impulse sensitivity run before it completed.

The same band and vtune run by hand converged at all eight frozen points of its own transient. The operating point of bench/ring_noise.sp was then solved alone at 64 phases spread over two cycles of that transient (ff_cold, band 36, 0.396 V, schematic):

| deck | no operating point | converged outside the rails | physical |
|---|---|---|---|
| noopiter, as it was | 4 (phases 15, 28, 31, 46) | 1 (phase 63) | 59 |
| noopiter, nodesets on the ring's internal nodes from the transient | 3 | not checked | |
| noopiter, rshunt 1 Tohm | 2 of the 4 failing phases | not checked | |
| noopiter, rshunt 10 Gohm | 0 | 0 | 64 |

The same scan with rshunt 10 Gohm on the present lock bands (band 30 at tt, 22 at ss_hot, 43 at ff_cold, from the runs of `python3 -m lizendo.noise run`) found one phase at tt (49 of 64) that converged outside the rails, with rshunt from 100 Mohm to 10 Gohm alike. A run of the estimate at ff_cold, band 43, stopped on such a point (point 3).

## Cause

The operating point has a Newton problem, not a circuit problem. Phase 15 failed while phase 47, one cycle later with the held voltages within 0.1 mV of it, converged, and phase 15 converged once its held voltages were rounded to 0.1 mV. A failing point ends with a nan on every node, the supplies included, after gmin stepping, source stepping and the transient operating point. At the spurious points Newton converged on a solution of the device models that no circuit has: the internal drain node of a stage's pmos current source sat at −24.8 to −28 kV, the thermal node of its switching device as far below zero, and the source that holds vbp carried 612 A through gate tunnelling at that voltage. Such a point gave its noise without any error. The first iterates of a path land far outside the rails, where the models have other solutions or overflow, and which path does so changes with microvolts of the held voltages. At −40 °C the off devices and gates conduct so little that some nodes hang on conductances of order 1e-15 S, which is why most stops were at ff_cold.

## Fix

bench/ring_noise.sp sets rshunt = 1e10 and writes the operating point it finds to ring_op.raw. noise.ring_noise reads it and rejects it when any node voltage lies more than 0.1 V outside the rails or is not finite (noise.check_operating_point), so a spurious solution can no longer pass as noise. Each frozen point tries the Newton paths of noise.NEWTON_PATHS in order (noopiter, gmin stepping in 20 steps, both, source stepping alone), written to solver.spice, and takes the first whose operating point passes. It fails only when none does, and the estimate prints ring_noise_retried_points. In the 64-phase scans of the four cases above every phase had a physical operating point along the first path or the second, and where several paths gave one they agreed within 0.26 mV at every node. The shunts move the bank capacitor nodes by about 2 mV and no ring node, and their 1.3e-30 A²/Hz lies six decades under the ring's device noise. At band 36 and 0.396 V the eight frozen points give −83.37 dBc/Hz at 1 MHz with and without the shunts (estimate from .noise and the ring's impulse sensitivity).
