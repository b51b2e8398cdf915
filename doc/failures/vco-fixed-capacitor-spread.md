# lz_vco: fixed ring capacitor widened the corner spread

## Seen

To lower the whole range, a fixed 10 fF capacitor was placed on every ring node. At ff_cold band 0 fell by the expected 0.6 times, but at ss_hot it fell from 11.2 GHz to 4.8 GHz at the top of the control window, below the 6.4 GHz needed.

## Cause

The ideal capacitor is scaled by cap_scale, which is 1.2 at ss_hot and 0.8 at ff_cold, so it adds a factor of 1.5 to the spread that the slow and fast transistors already cause. Band 0 had been set mostly by device capacitance, which does not move with cap_scale.

## Fix

The fixed capacitor is removed and the range is lowered by starving the ring harder, with the bias mirrors at 96/38 instead of 96/18. Band 0 at ss_hot then reaches 7.75 GHz at the top of the window (vco bench, ss_hot, schematic).
