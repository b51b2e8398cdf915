# DTC code change makes a false ref_d edge

## Seen

In the dtc testbench on the schematic at ss_hot, the code was changed 0.1 ns after the falling edge of the input. On the step from code 96 to 128 the output fell at 19.422 ns, rose again at 19.548 ns and fell at 19.574 ns. The 26 ps pulse is a false rising edge on ref_d.

The loop changes the code 20 to 30 ps after ref falls at the DTC input. In the transistor loop run at tt the false ref_d edge refired the up flop of the PFD, and the first cycle put +3.9 fC into the filter at an error of +20.8 ps, the wrong sign.

## Cause

At the moment of the change the falling edge had not yet reached the d7 segments. Their capacitors had been left at 0 V when they were last switched off on a low node. Switched on to nodes that were still high, they pulled those nodes low, and the drivers restored them before the real falling edge arrived.

## Fix

Each code bit now passes a transparent latch inside lz_dtc before it reaches its switches. The latch is open only while in and out are both low, which is when every chain node is low, and a NOR of in and out closes it when in rises, ahead of the rising edge at c1 (the first switched node). A code set while the falling edge is still in the chain waits for that edge to leave. The loads are therefore switched only on low nodes, and a capacitor switched off is left at 0 V.

The dtc testbench runs at the loop's timing: 500 MHz, 50 % duty, the reference through a 50 ohm source and the kit buffers, and each code set through a kit inverter 25 ps after the falling edge at the block input. It counts false and lost output edges and every switch gate that moves while one of its nodes is above vdd/4, and any of them fails the run.

| corner | false_edges | lost_edges | hot_switches | latch_margin_ps |
|---|---|---|---|---|
| tt | 0 | 0 | 0 | 10.3 |
| ss_hot | 0 | 0 | 0 | 18.9 |
| ff_cold | 0 | 0 | 0 | 5.2 |

latch_margin_ps is the smallest time, over every rising edge, from the latch gate falling through vdd/2 to c1 rising through vdd/2.

Note that both inputs low means an idle chain only when the rising edge has left before the input falls. A code above max_code_085 at ss_hot can hold a whole pulse inside the chain (see the note on pulse loss), and the latch would then open under it. The logic clamps the code below max_code_085, so this does not arise in the loop.
