# vco bench: timestep too small at 4 ps at ff_cold

## Seen

The band table at ff_cold, run at 4 ps, stopped with "timestep too small" at 29.9 ns, well after start-up, in the slow bands. Runs of single bands at 6 ps to 15 ps stopped between 50 ps and 2 ns at ff_cold, with lz_mmd or a kit inverter as the load and with the kit inverters replaced by plain two-device inverters, and with Gear integration, rshunt or gmin set. At tt the same runs held at 6 ps and stopped at 10 ps.

## Cause

Not traced yet. ngspice names a node of the first kit inverter each time, which is only the first node of the matrix once a Newton iterate has produced a nan, as in vco-driver-timestep.md. The stops follow the step size and the temperature, not the load or the cells.

## Fix

The vco decks and the ring's impulse sensitivity run take 3 ps below 0 °C and 4 ps otherwise (vco.time_step). The 4 ps step keeps the bands that serve a channel within 0.2 % of a 1 ps run.
