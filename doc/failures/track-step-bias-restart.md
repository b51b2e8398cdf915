# lz_track transient: lz_bias restart stops the run at ff_cold

## Seen

The transient of bench/vco_track_step.sp first drove lz_bias from the same enable as lz_track. With enable low from the start, the operating point failed at ss_cold ("Transient op failed", trouble with xenable.n_m0_d). With enable high for the operating point and low from 50 ns, ff_cold stopped with "Timestep too small" 3.3 ns after enable rose again at 2.05 µs, naming the same node, while lz_bias restarted under trap integration with a 1 ns step ceiling.

## Cause

The parked lz_bias has no operating point at ss_cold, and its start-up needs gear and a 0.1 ns ceiling (bias-operating-point.md).

## Fix

lz_bias stays enabled on its own kit inverter in that bench, and only lz_track sees enable. vmid comes from the divider in either state, and the tail of lz_track is off while track is low. The reset still differs a little with lz_bias parked: at ss_cold it took 0.38 µs against 0.45 µs with lz_bias on (not traced yet), so the bench gives the longer time.
