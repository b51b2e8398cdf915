# noise estimate: impulse sensitivity not linear in the kick charge

## Seen

On the first ring the sensitivities from 0.25 fC and 0.5 fC kicks into n1 differed by 15 to 28 % of the largest sensitivity (bench model). On the scaled ring, with 1.5 fC kicks into the ring nodes and 2 fC into the bias, all of one sign and 16 to a node, n1 differed by 14 % and vbp by 23 % at tt (estimate run by hand). One run stopped because a kick on n3 lifted it back across mid supply for 3 ps and the edge pairing counted an extra edge. At ss_hot, with the fixes below but 1.5 fC ring kicks, n1 differed by 40 %.

## Cause

Three effects, each shown by a run at band 30 (tt) or 22 (ss_hot):

- The kicked run drifts away from the run without kicks. Over the 16 vbp kicks the out edges of the 2 fC run moved by up to 30 ps and those of the 4 fC run by 60 ps, so each kick met the divide-by-10 load of lz_mmd in another state in the two runs, and the shift of a vbp kick follows that state (1.5 to 2.2 ps a kick at tt, in a pattern about six kicks long).
- A kick that lands while its node passes mid supply makes a bump that crosses the level again.
- A ring node that stalls near the next stage's threshold answers a kick nonlinearly. At ss_hot two n1 kicks at that phase gave 22, 24, 13 and 16 mrad/fC for 0.75, 1.5, 3 and 4.5 fC, and the falling edge of n1 after a 3 fC kick came later instead of earlier.

## Fix

The kicks alternate in sign, so each kicked run stays within one shift of the run without kicks, and the phase of each kick is taken from the kicked run itself. An edge must carry its node across a band of 0.2 times mid supply on either side of it, so a bump is no edge while a real glitch still breaks the run, and its time comes from a cubic through the nearest four points. The ring kicks are 0.75 fC and the bias kicks 2 fC, one at each of the eight frozen phases, and the run with twice the charge kicks n1 and vbp; the linearity is the worse of the two on a common phase grid. It is 2.6 % at tt, 4.3 % at ss_hot and 2.5 % at ff_cold (noise estimate by hand at the 5.1 GHz lock point). The ring's part of the estimate took 136, 86 and 154 CPU s (impulse sensitivity and frozen points); ff_cold runs at 3 ps steps (vco-cold-time-step.md), and two tt runs of the same decks, differing only in the ring kick charge, took 121 and 136 s on the shared machine.
