# Jitter estimate stopped in the ring noise at ff_cold

## Seen

The model bench at ff_cold stopped in the jitter estimate, after the cold starts, with "Transient op failed, timestep too small" in the ring's noise deck at the third frozen point of its cycle (noise.ring_noise, band 36, vtune 0.396 V, the lock point that the band table gave). The bench therefore printed no figure at all, and the figures of that run were read from its records (doc/failures/model-dtc-residue.md). The ring's impulse sensitivity run before it completed.

## Cause

Not traced yet. The lock band now comes from the band table (the band whose window centre lies nearest 5.1 GHz) instead of the bisection at vmid, so the estimate may run at another band and vtune than before, and that frozen point's operating point did not converge.

## Fix

None yet for the stop itself. The model bench now prints every other figure when the jitter estimate stops, so the jitter row fails for want of its figure alone.
