# lz_pfd: no operating point in the transfer deck

## Seen

The transfer deck (lz_bias, lz_pfd and lz_cp) stopped at ff_cold, and later at tt, with "Transient op failed, timestep too small". ngspice exits 0 after this message.

## Cause

The last stage of the tspc read flop has no dc path while its clock is low, and the arbiter and the replica loop of lz_cp each have more than one state that gmin and source stepping can fall into.

## Fix

Every deck in lizendo/pump.py sets `.option rshunt=1e12` and gives starting guesses with `.nodeset` for the bias and pump nodes and, in the transfer deck, for the idle state of the flops and the arbiter. The flop guesses were needed again at ff_cold after the read clock was lengthened. A shunt of 1 GΩ also converged but discharged the dynamic nodes by volts within a nanosecond, so 1 TΩ is kept. lizendo.spice.run treats the failure as an error.
