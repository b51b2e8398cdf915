# lz_cp: static phase offset from the switches

## Seen

With up and down currents matched to 0.3% at vmid, the transfer run still put the balance point at -3.9 ps at tt. The net charge at zero phase error was +0.38 fC.

## Cause

The excess charge came at the end of the reset pulse. The nmos output switch stops conducting while its gate is still high, because its source sits at about 0.33 V, and the pmos output switch keeps delivering current until its dummy-side twin takes over. The pmos output switch is driven by an inverter and the nmos output switch by a pass gate, so the two sides hand their current over at different instants.

## Fix

The nmos switches are lvt, and the complement inverters in lz_pfd are skewed against the pass gates (6 pmos and 3 nmos fins on the up side, the reverse on the down side). The transfer runs now give -0.24 ps at tt, +0.51 ps at ss_hot and -0.56 ps at ff_cold, so the corners still sit just outside ±0.5 ps. A delay trim capacitor was tried first and rejected because it moved the balance point by 2.4 ps at tt but by 4.6 ps at ss_hot.

These figures are at 100 µA. At 50 µA, the current the loop filter is designed for, the same sizes left +0.12 fC at zero error (-1.9 ps), because part of the excess is a fixed charge from the up pair, which breaks before it makes. The upb pull-down is now 2 fins, which sets the balance for 50 µA (pfd-rest-point.md).
