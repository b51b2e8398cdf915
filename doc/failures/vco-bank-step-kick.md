# vco bench: phase kick of a band step outlasts one period

## Seen

With the band code stepped every third ring period and the last two periods taken, the band table at ss_hot failed its settling check: the two measured periods of bands 8, 16 and 32 differed by 3.6, 4.5 and 3.1 % (bench vco, vtune 0.2 V, schematic), and bands 4, 6 and 12 by about 1 %, against 0.2 to 0.3 % of divider alternation elsewhere. At tt the worst was 0.6 % at band 16.

## Cause

A step that turns a larger bit on connects three capacitors that hold whatever voltage they kept since they were last switched off, and moves the gates of up to 1170 switch fins at once. In a run with the code stepped from 15 to 16 by a source 35 ps after a rising edge of out (ss_hot, band 16), the period holding the step was 134 ps against 164.4 ps settled, the next one 157.4 ps (4.3 % short) and the third 163.9 ps, so the phase kick spreads over two periods. Steps at other points of the cycle and with a 150 ps gate ramp gave 1.4 and 1.5 % in the second period.

## Fix

bench/vco.sp moves the code every fourth period and the first two periods after a step are skipped. In the same run the mean of the third and fourth periods was within 0.1 % of the settled period. The cost is a third more time points in every band table run (doc/failures/vco-bench-cpu.md).
