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
| noopiter, rshunt 1 Gohm | 0 | 0 | 64 |

## Cause

The operating point has a Newton problem, not a circuit problem. Phase 15 failed while phase 47, one cycle later with the held voltages within 0.1 mV of it, converged, and phase 15 converged once its held voltages were rounded to 0.1 mV. A failing point ends with a nan on every node, the supplies included, after gmin stepping, source stepping and the transient operating point. At phase 63 Newton converged on a solution of the device models that no circuit has: the internal drain node of the first stage's pmos current source sat at −24.8 kV and the source that holds vbp carried 612 A, through gate tunnelling at that voltage. Such a point would have given its noise without any error. At −40 °C the off devices and the gates conduct so little that some nodes hang on conductances of order 1e-15 S, and the first iterates land far outside the rails where the models have other solutions or overflow. 10 Gohm from every node to ground gives each node a conductance that the iterates cannot escape.

## Fix

bench/ring_noise.sp sets rshunt = 1e10 beside noopiter and writes the operating point it finds to ring_op.raw. noise.ring_noise reads it and fails the point when any node voltage lies more than 0.1 V outside the rails or is not finite (noise.check_operating_point), so a spurious solution can no longer pass as noise. The shunts move the bank capacitor nodes by about 2 mV and no ring node, and their 1.3e-30 A²/Hz lies six decades under the ring's device noise. At band 36 and 0.396 V the eight frozen points give −83.37 dBc/Hz at 1 MHz with and without the shunts (estimate from .noise and the ring's impulse sensitivity).
