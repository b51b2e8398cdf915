# lz_bias: amplifier out of headroom

## Seen

The first operating point at tt gave a unit current of 16.8 µA instead of 25 µA. The sense node sat 46 mV above its target and the amplifier output stayed at 0.26 V.

## Cause

The amplifier output cannot fall below its tail node, and the tail sat at 0.22 V because the input pair works at 0.8 vdd. The rvt pass device needed a lower gate voltage than that to carry 25 µA with 0.1 V across it. In a second version with an slvt pair and rvt loads, the diode node fell below the tail plus a saturation voltage, and the pair went into triode.

## Fix

The pass device is an slvt PMOS with 16 fins, so it carries the unit current with its gate at about 0.33 V. The pair is rvt, which puts the tail lower, and the loads are rvt with 4 fins, which puts the output near the diode voltage and leaves about 0.8% of systematic offset. That offset is taken out by setting rset to 5.55 kΩ.
