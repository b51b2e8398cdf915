# lz_pfd: reset pulse too long

## Seen

The first transfer run at tt gave up and dn pulses of 44 ps at zero phase error, against 15 to 30 ps.

## Cause

The reset went through five stages: a NAND of up and dn, a NAND with the preset, the disarm device, the fire NAND and the output inverter, with a pass gate after it. Each stage drives switch gates or a fan-out of two, so it costs about 8 ps at tt.

## Fix

The reset is now a NOR of the two fire nodes, and preset acts directly on the armed nodes. The loop that sets the pulse has three stages. Its devices are slvt or lvt, which lowers the spread between ss_hot and ff_cold to about 1.95, and the disarm devices are 32 nm long to centre the pulse in the window. The mean of the up and dn widths is now 20.3 ps at tt, 29.3 ps at ss_hot and 15.0 ps at ff_cold, but dn alone reaches 30.2 ps at ss_hot and up alone 14.6 ps at ff_cold.
