# noise estimate: ring kicks too large for the edge pairing

## Seen

At tt (band 18, vtune 0.35 V) a kick of 1 fC into a ring node moved the following edges by 5 to 15 ps, and a kick of 4 fC into vbp by about 25 ps. Over the 40 bias kicks the ring drifted 546 ps from the run without kicks, the edge counts of the two runs differed by up to three, and the pairing by index stopped with "an edge moved by more than a quarter period".

## Cause

A ring node holds only a few femtofarads, so 1 fC is several percent of its swing charge. A charge on vbp or vbn changes every stage current until the mirror recovers, so its phase shift is large and has one sign, and it adds up from kick to kick.

## Fix

Both kick sizes were cut to 0.25 fC, and each kicked edge is paired with the reference edge next to where the previous shift puts it. A partner out of turn or a jump of more than a quarter period between edges still fails the run.
