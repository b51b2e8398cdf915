# Model loop ran away with a grounded filter zero

## Seen

At 5.1 GHz with nominal gain the model drifted 20 ps a cycle and settled at a constant offset of about 800 ps. The up output of the phase detector stayed high for 1.2 ns in every cycle while the frequency did not move, and the R2/C2 node ended at 1 mV.

## Cause

The retimed modsel bits were digital nodes named n0, n1 and n2, and n2 is also the analog R2/C2 node of the filter. ngspice accepted both without a message and the filter node was tied to the digital net, so C2 was held near ground and the integrating path was lost.

## Fix

The retimed bits are r0 to r2 and their analog copies vr0 to vr2. Digital nets in the deck are kept apart from the filter names of lz_lf.
