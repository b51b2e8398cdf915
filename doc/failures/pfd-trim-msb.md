# lz_pfd: sense trim not monotonic at the msb

## Seen

The first sense trim (pmos varactors with source and drain on the trim inputs, driven by the logic's INVx1) stepped the decision by -0.08 ps from code 15 to code 16 at tt, in the 34-cycle trim run with a 0.5 ps time step. The weight per varactor fin fell from 0.46 ps for the lsb to 0.43 ps for the msb.

With a resistor and capacitor on each bit, a code set 500 ps before the ref_d edge had not settled. The msb node was still at 21 mV and bit 3 at 0.683 V, and code 16 gave a delay 0.36 ps shorter after code 15 than after code 31.

Later, with bit nodes settling in about 100 ps at tt, the three cycles at code 16 of the ss_hot trim run gave 6.275, 6.301 and 6.343 ps of skew, a memory of the code before.

## Cause

A varactor's weight follows the level of its source and drain while ref rises. The msb's channel charge pulled the trim input away from its rail during the edge, more so for the wider bits, and an unsettled bit node or a logic supply off vdd moved the weight the same way. At ss_hot the bit nodes are about half as fast again as at tt.

## Fix

Each trim bit is inverted on the core supply inside lz_pfd, so a bit node rests at vss or vdd, and each bit node carries 1 fF a varactor fin, so the channel charge moves every node alike. The bit nodes settle in about 50 ps at tt. The trim run sets each code 250 ps after ref_d falls, 750 ps before the edge it serves, and fails when the three cycles at code 16 differ by more than 0.05 ps. The steps are now 0.53 to 0.55 ps at tt, 0.55 to 0.57 ps at ss_hot and 0.50 to 0.60 ps at ff_cold, and every run passed the repeat check.
