# DTC code change makes a false ref_d edge at ss_hot

## Seen

In the dtc testbench on the schematic at ss_hot, the code was changed 0.1 ns after the falling edge of the input, which is when the logic plans to change it. On the step from code 96 to 128 the output fell at 19.422 ns, rose again at 19.548 ns and fell at 19.574 ns. The 26 ps pulse is a false rising edge on ref_d.

## Cause

At the moment of the change the falling edge had not yet reached the d7 segments. Their capacitors had been left at 0 V when they were last switched off on a low node. Switched on to nodes that were still high, they pulled those nodes low, and the drivers restored them before the real falling edge arrived.

## Fix

The code has to change while every chain node is low, after ref_d has fallen and before the next rising edge of ref. The testbench changes it 0.3 ns before the rising edge. With the code changed on the falling edge of ref, the hazard stays open in the loop at ss_hot. Retiming the code on the falling edge of ref_d, or latching it inside lz_dtc while out is low, would close it. Neither is done yet.
