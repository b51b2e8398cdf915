# Jitter estimate stopped in the ring noise at ff_cold

## Seen

The model bench at ff_cold stopped in the jitter estimate, after the cold starts, with "Transient op failed, timestep too small" in the ring's noise deck at the third frozen point of its cycle (noise.ring_noise, band 36, vtune 0.396 V, the lock point that the band table gave). The bench therefore printed no figure at all, and the figures of that run were read from its records (doc/failures/model-dtc-residue.md). The ring's impulse sensitivity run before it completed.

## Cause

The lock band now comes from the band table (the band whose window centre lies nearest 5.1 GHz) instead of the bisection at vmid, and at ff_cold that is band 36 locking at 0.396 V. The same estimate with the bisection's band (python3 -m lizendo.noise run --corner ff_cold, band 35 locking at 0.362 V) completed with 2.92 ps (ring at 1 MHz −76.0 dBc/Hz, estimate from .noise and the ring's impulse sensitivity), so the stop belongs to that band and vtune. Why the operating point of that frozen point does not converge is not traced yet.

## Fix

None yet for the stop itself. The model bench now prints every other figure when the jitter estimate stops, so the jitter row fails for want of its figure alone.
