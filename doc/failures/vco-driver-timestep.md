# vco bench: timestep too small at the enable driver (open)

## Seen

At ff_cold the vco bench stops with "Timestep too small" at 36.7 ps, just after enable rises, naming the drain node inside the kit inverter that drives enable. The stop repeats at the same time in the same point of the sweep. Earlier runs also stopped 200 ps after enable rose and once 3.2 ns into a steady oscillation. Gear integration did not help.

## Cause

The enable net joins the gates of Nen, Nfix, Npoff and Npkeep, whose drains move with the ring, so every ring edge couples into it. The kit cell drives that net through extracted parasitics of attofarads behind sub-ohm resistors, and the time step collapses on that stiff node. The exact mechanism was not isolated.

## Fix

Every net between a bench driver and the block carries its 0.15 fF wire load, enable is driven by INVx2_ASAP7_75t_R through 100 Ω, and the decks run with reltol = 1e-4. These cleared the first two failing points but not the one at 36.7 ps, so the vco bench does not yet complete at ff_cold.
