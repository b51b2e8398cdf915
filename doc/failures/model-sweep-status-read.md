# Sweep read the divide register as status

## Seen

A two-channel model sweep at tt (5.0 and 5.1 GHz, 3,000 cycles a channel) reported lock_fail and loss_of_lock on channels that never reached locked and never left band or acquire.

## Cause

The sweep holds the address at the status register so that rdata carries the status for the whole run. rdata follows the address without a clock, and each divide write puts address 1 on the port for one reference cycle. The divide word of 5.1 GHz (0x51a) has bits 1 and 4 set, which the status word reads as loss_of_lock and lock_fail.

## Fix

The judge takes the status word only from two cycles after the write that opens a channel until one cycle before the write that closes it. The same two channels, judged again from the same run, show neither flag. A pytest case puts the divide word in the last cycle and must still pass.
