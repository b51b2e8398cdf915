# Divider delay run: longer than it needs

## Seen

mmd.clock_to_div_delay, which gives the model bench its clock-to-div delay at 5.1 GHz (ratio 10), took 46, 42 and 41 CPU s at tt, ss_hot and ff_cold, run alone on this tree (schematic). It ran four divider periods of start-up and three more, plus 1 ns, with lz_mmd and the lz_pfd it drives.

## Cause

The run starts from 0 V and settles much sooner than four periods. Its div edges showed one or two start-up edges in the first 0.2 ns at every corner, and every later edge had the same delay within 0.001 ps (63.846 ps at tt, 88.887 ps at ss_hot, 47.662 ps at ff_cold).

## Fix

The run now covers two periods of start-up and two more, plus 0.5 ns, and takes the delays of the edges after the first two, which must agree within 0.5 ps or the run fails (mmd.settled_delay). It takes 28, 25 and 31 CPU s and gives the same delays to 0.0001 ps.
