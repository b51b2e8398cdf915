# Model pump charge off by up to 1 ps a pulse

## Seen

With the phase detector built from XSPICE flip-flops and the pump driven through dac_bridge, a 5 ps difference between the up and dn reset pulses moved the lock point by 5.47 ps instead of 5.00 ps. A bench with a known digital pulse of 26.1 ps into a dac_bridge and an ideal integrator delivered the charge of 25.6 ps, and an up pulse followed by an equal dn pulse left 1 ps of net charge. The error did not change with t_rise.

## Cause

The dac_bridge output does not follow the digital event times to better than about a picosecond, so every pump pulse carried a charge error of that size.

## Fix

The phase detector and the pump are computed inside lz_phase from the time since the last rising edge of div and of ref_d, and the time step is bounded at every edge and every pulse end. A first version judged each edge as recent within half a period, which gave a spurious pulse when the first edge of a pair left that window. Pairs are now decided by the distance between the two edges. The offsets are now 5.007 ps for a 5 ps reset skew and 1.001 ps for 5% more up current (model, tt).
