# lz_ctrl in the model never saw its reset

## Seen

In the model lock run the trim output of lz_ctrl read 0 instead of its reset value 16, preset stayed low until the first boot clock edge, and the run took 18 % more time steps, because the sense clock of lz_phase sat 8 ps ahead of ref_d.

## Cause

The boot file held rst_n low from the first instant. Verilator runs an `always_ff @(negedge rst_n)` block on a falling edge only, so no register took its reset value, and a register that no boot write touched kept Verilator's initial zero.

## Fix

The boot file starts rst_n high and pulls it low at 0.5 ns, then releases it at 2 ns as before. The trim output now reads 16 from the reset onward, and the lock run is the same as before to the last printed digit (tau 142.47 ns, 71,945 against 71,853 time steps).
