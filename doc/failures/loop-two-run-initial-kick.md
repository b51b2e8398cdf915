# Ten-cycle run kicked at its start

## Seen

The first ten-cycle run at ss_hot (band 22, 5.1 GHz, schematic) started from the settling run's saved state under uic. At its first time point div stood at 0.86 V and the ring at 0.79 V against a supply of 0.665 V, and vtune 1.6 mV above its saved value. The first divider edge came 64 ps after the edge that the settling run had due, and the ten cycles ran with errors near −72 ps instead of the settling run's −2.6 to −8.5 ps.

## Cause

wrnodev writes every node of the circuit, the nodes inside the kit cells too, but not the internal nodes of the OSDI devices. Under uic those start at 0 V and their charge kicks the nodes around them in the first step. The same deck and state run without uic started at the saved values (vtune 0.33627 V, div 0.665 V) and gave a first error of −8.52 ps, the value of that cycle in the settling run's pattern.

## Fix

A resumed deck runs its transient without uic. Every saved node is then held at its value while ngspice finds the operating point, so the device nodes start where the circuit puts them, and the operating point converges because no node is left free but those inside the devices.
