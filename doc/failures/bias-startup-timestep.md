# lz_bias: start-up run stopped with a time step too small

## Seen

The first start-up device of the new reference pulled the mirror gate down through two series nmos, one gated by kick and one by enable. The bias start-up run at ff_cold stopped 11.8 ns after enable rose with "Timestep too small", first naming vmid and, with the pump and filter removed, xbias.core. It stopped at the same instant with a 0.1, 0.2 or 0.5 ns step ceiling, and it ran through with gear integration or with a fixed 1 ps step.

## Cause

Not traced yet. The node between the two series devices sat within a microvolt of vss. Removing the nbias capacitor, halving the compensation capacitor or changing the mirror flavour also let the run through at a 0.5 ns ceiling, so the failure is sensitive to the whole trajectory and was not isolated to one device.

## Fix

The series device is gone. A local inverter of enable drives the weak kick pull-up and a pull-down that holds kick low while parked, so kick has a defined level in both states and the kick device goes straight to vss. That start-up ran at every corner with every ceiling tried. The start-up run still uses gear, see bias-operating-point.md.
