# lz_cp: transfer run with memory between cycles

## Seen

A transfer run that stepped the phase error from cycle to cycle gave 0.127 fC/ps near zero error at tt. Runs that each start from their own operating point give 0.122 fC/ps.

## Cause

While only one side of the pump is on the output, the other side charges the 100 fF dummy node by about 1 mV for every picosecond of error. The replica loop restores it over several reference periods, so the next cycles share charge between the source node and a displaced dummy node, and a monotonic sweep adds that to the slope.

## Fix

pfd_transfer runs every error that sets a charge from its own operating point, after one cycle at zero error. Only the sense decision, which has no memory, is found by stepping within one run. Note that the remaining gain is still about 1.2 times the pump current. This comes from lz_pfd: the difference between the up and dn widths grows by about 1.2 ps for every picosecond of input error, so the model must take its phase detector gain from gain_fc_per_ps and not from the pump current alone.
