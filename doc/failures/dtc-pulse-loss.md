# DTC loses the reference pulse near full scale at ss_hot

## Seen

In the dtc testbench on the schematic at ss_hot, with the input at 500 MHz and 50 % duty, the rising edge for code 511 never reached the output, and code 480 left an output pulse only 135 ps wide. A second bench with a 0.5 ns low phase gave delays that depended on the previous code by up to 5 steps.

## Cause

The NMOS switch passes a rising node to its capacitor from the start of the edge, but charges the capacitor only to about vdd minus a threshold. On the falling edge the capacitor loads the node only below that level, so falling edges pass the chain faster than rising ones and the high phase shrinks by the difference. At ss_hot near full scale that difference exceeds 1 ns. The discharge of a segment capacitor also takes most of a 1 ns low phase at ss_hot, so a shorter low phase leaves charge that the next rising edge sees.

## Fix

The circuit is unchanged because the loop never reaches these codes. The logic clamps the code below max_code_085 (0.85 ns from input to output), so a rising edge has left the chain before the falling edge enters it.

The testbench runs at the loop's timing (1 ns high, 1 ns low), so it runs only codes that can pass. Its first run takes codes up to 127, which leave within a high phase at every corner. From them a weight for each loaded coarse stage predicts the slower codes, and the second run takes only codes predicted to leave within 0.92 ns. max_code_085 is the largest code up to which every code of the table leaves within 0.85 ns. range_ps, step_ps, inl_ps and dnl_ps cover codes 0 up to the smaller of 511 and max_code_085, so at ss_hot they describe the clamped range and at ff_cold the full scale.
