# lz_vco: floor current set by the logic supply

## Seen

The floor current device of the ring (Nfix) took its gate from enable, which a kit inverter drives from the logic supply. With that inverter on its own supply at vdd + 10 mV and vdd − 10 mV, the ring at band 18 and vtune = 0.35 V moved by 7354 MHz/V at tt, which is 3.6 times the oscillator gain across the window (2.05 GHz/V). An offset of 1 % between the supplies moved the output by about 50 MHz, and ripple on the logic supply would have become a spur. No deck showed it, because every deck made the logic supply a copy of vdd.

## Cause

Nfix sets the floor current in saturation, so its current followed the enable level directly. The series switch Nen also took its gate from enable. With the gate of Nfix moved to vdd alone, the on-resistance of Nen still moved the shared source node with the logic level and left 468 MHz/V.

## Fix

Nfix takes its gate from vdd. Enable passes through two small inverters on vdd inside lz_vco, and their output (en) drives Nen and the three holds that park the ring while enable is low, so no device of the V-to-I sees the logic level. The slope at tt is now 0.9 MHz/V, and the frequency at vmid moved by 4 ppm (5.130372 to 5.130390 GHz), so the band tables stay as they were. The inverters delay the start of the ring by 13 to 15 ps after enable rises (tt). The vco bench drives enable from its own supply node and prints the slope as f_enable_supply_mhz_per_v at every corner.
