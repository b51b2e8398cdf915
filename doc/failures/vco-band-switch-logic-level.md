# lz_vco: band capacitance set by the logic supply

## Seen

With the kit inverters that drive the band bits moved onto the same separate supply as the enable driver, and that supply at vdd + 10 mV and vdd − 10 mV, the ring at band 18 and vtune = 0.35 V moved by −9986 MHz/V at tt (schematic, 8 periods a run). That is about 5 times the oscillator gain, so an offset of 1 % between the logic supply and vdd moves the output by about 70 MHz, and ripple on the logic supply becomes a spur. The vco bench keeps the band drivers on vdd, so its figure f_enable_supply_mhz_per_v covers enable alone.

## Cause

Each bank capacitor is switched by a single nmos whose gate is the band bit. The switch stops conducting when the capacitor side reaches the gate voltage less a threshold, so in that run the capacitor of bit 4 swung from 0.010 V to 0.437 V while the ring node swung to 0.706 V and the gate sat at 0.710 V. The charge that the capacitor takes each cycle, and with it the effective capacitance, follows the logic high level.

## Fix

Not made yet. Restoring each band bit to vdd levels inside lz_vco, as is done for enable, would remove the dependence without moving the band tables, because every deck holds the logic supply at vdd. It adds 24 devices to every deck that holds lz_vco.
