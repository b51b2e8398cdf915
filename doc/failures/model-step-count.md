# Model time steps far above the loop's needs

## Seen

The cold start at tt took 203 CPU seconds for 40 µs of loop time and 4.27 million time points, about 213 points per 2 ns reference cycle. A 240 ns lock run at tt accepted 27,708 time points and rejected 13,579 more, with 2.1 Newton iterations per solved point. About three quarters of the points of a cycle lay within 25 ps of the ref_d edge.

## Cause

lz_phase bounded each step to half the time left to the next edge or pulse end, down to 10 fs, because a square pump pulse is integrated exactly by the trapezoidal rule only when a step of about dmin straddles each switch. ngspice checks the bound again at the end of a step and rejects the step when that bound is below 0.9 of the step, so every halving was solved twice and advanced only a quarter of the gap. Each target cost about 30 accepted and 30 rejected points. The bound also aimed at all four possible pulse ends in every cycle, although only two belong to the pair in progress. Per point, most of the cost is in ngspice's handling of the XSPICE instances and its timers. lz_phase's own evaluation takes under 3 % of it (perf on the 240 ns run).

## Fix

Every pump pulse edge is now a 1 ps linear ramp, so the current is continuous and is integrated exactly when a step lands on each ramp corner. A step lands 10 fs after its target in one move when the target after it is at least twice as far, and halves the gap only otherwise. Pulse corners are targets only while the pump is enabled.

The first version of this scheme moved the sampled error by up to 0.23 ps in every fifth cycle. The retimed modsel reaches lz_phase as a 1 ps dac_bridge ramp about 3 ps after each div edge, and a 4 ps step across it integrated the new rate from the wrong time. Steps now also land 2, 3, 4 and 5 ps after each div edge.

On the decks of the tt model bench, the lock run went from 216 to 140 points per reference cycle, and its per-cycle errors moved by at most 0.029 ps. A further saving needs fewer close targets near the ref_d edge, where ref_d, div and the sense clock fall within a picosecond of each other at lock and each still needs a geometric approach.
