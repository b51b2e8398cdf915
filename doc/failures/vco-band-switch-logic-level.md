# lz_vco: band capacitance set by the logic supply

## Seen

With the kit inverters that drive the band bits moved onto the same separate supply as the enable driver, and that supply at vdd + 10 mV and vdd − 10 mV, the ring at band 18 and vtune = 0.35 V moved by −9986 MHz/V at tt (schematic, 8 periods a run). That is about 5 times the oscillator gain, so an offset of 1 % between the logic supply and vdd moves the output by about 70 MHz, and ripple on the logic supply becomes a spur. The vco bench keeps the band drivers on vdd, so its figure f_enable_supply_mhz_per_v covers enable alone.

## Cause

Each bank capacitor is switched by a single nmos whose gate is the band bit. The switch stops conducting when the capacitor side reaches the gate voltage less a threshold, so in that run the capacitor of bit 4 swung from 0.010 V to 0.437 V while the ring node swung to 0.706 V and the gate sat at 0.710 V. The charge that the capacitor takes each cycle, and with it the effective capacitance, follows the logic high level.

## Fix

Each band bit passes through two inverters on vdd inside lz_vco (lz_vco_bit) before it reaches the switches, as enable does, and the second inverter of each bit is sized to turn the gates of its 36 to 1170 switch fins in a few tens of ps. The vco bench now drives the band bits through kit inverters on their own supply, steps that supply by ±10 mV within one run and prints the slope as f_band_supply_mhz_per_v. For the band nearest 5.1 GHz at vdd/2 it is 1.16 MHz/V at tt, −3.70 MHz/V at ss_hot and 6.31 MHz/V at ff_cold (bench vco, schematic), against −9986 MHz/V before, and the enable slope is −0.25, −5.43 and −0.75 MHz/V. The slopes are differences of a few ppm between levels of one run; how much of them is numerical is not traced yet.
