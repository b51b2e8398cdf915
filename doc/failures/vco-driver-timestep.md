# vco bench: timestep too small when enable rises

## Seen

At ff_cold the vco bench stopped with "Timestep too small" at 36.7 ps, as enable rose, and ngspice named the drain node inside the kit inverter that drives enable. The stop repeated at the same time in the same point of the sweep. A sweep of 336 start-ups at vtune = 0.2 V (bands 0 to 60 in steps of 4, maximum steps of 2.0 ps to 4.0 ps) stopped 17 times, every time between 36.4 ps and 36.8 ps. Gear integration, a 100 Ω resistor in series with the enable driver and reltol = 1e-4 did not clear it.

## Cause

With `set ngdebug` the log reports the named node as nan at every attempt. A nan spreads through the whole solution, and the named node is only the first one in the matrix order, so the enable driver is not the cause. Once a Newton iterate has produced a nan, ngspice starts every shorter attempt from it, and the step falls to 4e-24 s.

While enable is low, src in lz_vco was held only by the off devices Nen and Nfix and by a 1 GΩ leak resistor. Ntune conducts at vtune = 0.2 V and lifts src and deg to about 0.1 V. When enable rises, Nen must pull that high-impedance node down, and at -40 °C its subthreshold current rises steeply with the gate voltage. BSIM-CMG through OSDI has no voltage limiting, so a Newton iterate on that node can land outside the range the model evaluates to a number. The step inside the model was not traced, but a 100 kΩ resistor from src to vss cut the stops from 17 to 1 in the same sweep, which located the node.

## Fix

A one-fin pmos (Npsrc) holds src, and through Rdeg also deg, at vdd while enable is low, and the 1 GΩ resistor on src is removed. Ntune and Nfix are then off with no current path, and when enable rises Nen discharges a node whose voltage is defined. The same 336 start-ups complete without a stop. The pmos is off while the VCO runs, so the frequencies do not change.

A second cause stopped a few slow bands (53 to 61) 0.2 ns to 1.4 ns after enable rose, on a falling edge of out in the cases examined and only with 4 ps steps. These stops disappear when the lz_mmd load is replaced by a kit inverter of similar input capacitance, and with steps of at most 2.5 ps. The bench limits its step to 2.5 ps (STEP_MAX in lizendo/vco.py), and the decks that load lz_vco with lz_mmd at ff_cold must do the same.
