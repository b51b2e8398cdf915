# vco bench: timestep too small at the enable driver

## Seen

At ff_cold two runs of the vco bench stopped with "Timestep too small", naming the drain node inside the kit inverter that drives enable. One stopped 16 ps after enable rose, the other 3.2 ns into a steady oscillation. Gear integration alone did not help.

## Cause

The enable net joins the gates of Nen, Nfix, Npoff and Npkeep, whose drains move with the ring, so every ring edge couples into it. The only capacitance on that net was the extracted parasitics of the kit cell, which are attofarads behind sub-ohm resistors, and the time step collapsed on that stiff node.

## Fix

Every net between a bench driver and the block carries its 0.15 fF wire load, as the other nets do, and the decks run with reltol = 1e-4. Enable is driven by INVx2_ASAP7_75t_R because it drives about 35 fins of gate. Both failing runs then completed.
