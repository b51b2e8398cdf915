# lz_vco: no operating point with enable low

## Seen

The first vco bench stopped before its transient at tt with band 0, and every node of the oscillator read nan. With every band bit set the same deck converged. At ff_cold and ss_cold it also failed with the bank switched in.

## Cause

With enable low the ring sources are off, and with a band bit low its switch is off. The bottom plates of the bank capacitors, the nodes between stacked ring devices, the ring nodes and vbn are then joined to the rest of the circuit only through off devices. The BSIM-CMG models loaded through OSDI add no gmin, so at DC these nodes are set by a leakage of a few picoamperes, which is too small at cold for the Newton solver, and the matrix is nearly singular.

## Fix

Each of these nodes has a 1 GΩ resistor to vss (Rlk_ in lz_vco and lz_vco_stage). Its time constant with the smallest bank capacitor is about 1 µs, so it has no effect at the oscillation frequency. The operating point with enable low now converges at every corner, and the supply current there is 5.3 nA at tt (vco bench, tt, schematic, with src held at vdd as in vco-driver-timestep.md).
