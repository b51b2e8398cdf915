# lz_track: reset gates too slow once enable low resets vslow

## Seen

The reset gates were sized for a preset that lasts through the bias state and the band search (rvt 2 fins, l = 40 nm). With enable low as the reset, a transient of bench/vco_track_step.sp took vslow from each end of its range (0.1 V and vdd − 0.1 V) towards vmid (schematic). vslow came within 1 mV of vmid 0.98 µs after enable fell at tt and 1.51 µs after it at ss_hot, and at ss_cold it was still 5.5 mV above vmid 1.95 µs after enable fell. How long a cold start holds enable low is the user's, so a reset of microseconds would let the first band counts see a moving ring.

## Cause

The gates pass vmid, where each sees only 0.35 V of gate drive, close to the rvt threshold at −40 °C. Lower thresholds confirmed it at ss_cold: lvt gates of the same size took 0.82 µs and slvt gates 0.45 µs (same bench, scratch runs).

## Fix

The gates are rvt with 8 fins and l = 20 nm. The same bench now gives 0.45 µs at ss_cold, 0.24 µs at ss_hot and 0.13 µs at tt. Their leakage in hold rose from 88 to 408 pA at ss_hot and from 154 to 671 pA at ff_hot_low (bench/vco_track.sp, schematic). The slvt gates at 2 fins would have leaked 1.4 nA at ss_hot, and the lvt ones, at 281 pA, were slower than the reset needs.
