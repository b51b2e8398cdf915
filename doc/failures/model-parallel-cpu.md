# Processor time of parallel model runs

## Seen

In a three-channel sweep at tt (4.0 to 4.2 GHz, nominal blocks with the band table of tb/bands/vco_bands_tt.txt, 16,384 cycles a channel), the two directions ran side by side. The upward run printed 146 CPU seconds for 78.1 µs of model time (1.87 a microsecond) and the downward run 303 seconds for 96.6 µs (3.13 a microsecond), although the two decks took 92.6 and 87.7 time points a reference cycle.

## Cause

spice.run took the processor time of an ngspice run as the change in the children's total of the Python process (RUSAGE_CHILDREN) across the run. With two runs in two threads, the total also grows by every other child reaped in the meantime, so the run that ended last carried the upward run's 146 s as well. The cold starts of the model bench, which run on two workers, printed their cpu_s the same way. The bench's cpu_*_s parts are unaffected, because each covers both workers.

## Fix

spice.run reaps its ngspice with os.wait4 and takes that process's own processor time. A test runs a long and a short deck side by side and checks that the two figures add up to the change in the children's total.
