# Model time steps far above the loop's needs

## Seen

The cold start at tt took 203 CPU seconds for 40 µs of loop time and 4.27 million time points, about 213 points per 2 ns reference cycle. A 240 ns lock run at tt accepted 27,708 time points and rejected 13,579 more, with 2.1 Newton iterations per solved point. About three quarters of the points of a cycle lay within 25 ps of the ref_d edge.

## Cause

lz_phase bounded each step to half the time left to the next edge or pulse end, down to 10 fs, because a square pump pulse is integrated exactly by the trapezoidal rule only when a step of about dmin straddles each switch. ngspice checks the bound again at the end of a step and rejects the step when that bound is below 0.9 of the step, so every halving was solved twice and advanced only a quarter of the gap. Each target cost about 30 accepted and 30 rejected points. The bound also aimed at all four possible pulse ends in every cycle, although only two belong to the pair in progress. Per point, most of the cost is in ngspice's handling of the XSPICE instances and its timers. lz_phase's own evaluation takes under 3 % of it (perf on the 240 ns run).

## Fix

Every pump pulse edge is now a 1 ps linear ramp, so the current is continuous and is integrated exactly when a step lands on each ramp corner. A step lands 10 fs after its target in one move when the target after it is at least twice as far, and halves the gap only otherwise. Pulse corners are targets only while the pump is enabled.

The first version of this scheme moved the sampled error by up to 0.23 ps in every fifth cycle. The retimed modsel reaches lz_phase as a 1 ps dac_bridge ramp about 3 ps after each div edge, and a 4 ps step across it integrated the new rate from the wrong time. Steps now also land 2, 3, 4 and 5 ps after each div edge.

On the decks of the tt model bench, the lock run went from 216 to 140 points per reference cycle, and its per-cycle errors moved by at most 0.029 ps. A further saving needs fewer close targets near the ref_d edge, where ref_d, div and the sense clock fall within a picosecond of each other at lock and each still needs a geometric approach.

## Second attempt

### Seen

The cold starts of the model bench ran 40 µs each at about 3.65 CPU seconds a microsecond, so the three channels alone took about 440 of the model bench's CPU seconds at every corner. A 400 ns lock run at tt (nominal blocks, LMS on) still took 155 time points a reference cycle, and a cold start at 5.1 GHz 2.18 million points for 29 µs.

### Cause

Two thirds of the points of a cycle lie within 100 ps of the ref_d edge. The approach to the group of targets there (ref_d, div and sense clock edges within a picosecond of each other at lock, the pump's ramp corners and the retiming targets) shrinks the step geometrically, because ngspice accepts a step only when the bound at its end is 0.9 of the step or more, so a step that lands close to the next target is solved twice and every accepted step covers a quarter of the remaining gap. Every XSPICE event (reference, clock, code and retiming edges) also restarts the step from a tenth of the last one. Between targets the step was held to 50 ps by dmax and by the transient's own step.

### Fix

dmax and the transient step are 200 ps and each step lands 50 fs instead of 10 fs after its target. On the 400 ns lock run at tt this gives 111 points a cycle instead of 155, and the sampled errors move by at most 0.07 ps. A 200 fs landing gave 92 points a cycle but moved the errors by 0.25 ps, and 1 ps gave 74 points and 1.4 ps, so 50 fs was kept. The 5.1 GHz cold start at tt (nominal blocks, start gain 10 % low) took 1.69 million points and 124 CPU seconds against 2.18 million and 140, with the same lock time (22.4 µs), trim code and G, and a residue after the code table of 0.48 ps against 0.44 ps. One dac_bridge instance a bus instead of one a bit, and trtol 7 for the XSPICE devices, changed neither the points nor the CPU seconds beyond the spread between repeated runs (runs by hand in build/exp, not kept). Fewer targets near the ref_d edge would need the edges timed inside lz_phase instead of by adc_bridge, which OpenVAF cannot do, so the step count stays set by that group (not traced further).

## Third attempt

### Seen

A 800 ns lock run at tt (`python3 -m lizendo.model lock`, nominal blocks) took 112 time points a reference cycle once locked, and 17,597 of its 65,821 solved points were rejected. About 27 points of every cycle followed the two edges of the analog reference source (vref, a 1 ps pulse into adc_bridge), which only clocked lz_ctrl, because lz_phase times ref_d from the time itself.

### Cause

A pulse source puts a breakpoint at each of its four corners. After every breakpoint ngspice cuts the step to a tenth of the last one and doubles it from there, which takes about 13 points from 0.1 ps back to the 200 ps ceiling, twice a cycle.

### Fix

lz_ctrl is clocked by a d_source whose file (reference.txt) holds every reference edge of the run, 0.5 ps after the ideal edge, where the former source crossed half the supply and adc_bridge added its delay. A digital event makes no breakpoint, so the step runs on to the next target of lz_phase. The first version moved the sampled errors of the lock run by up to 0.11 ps in the first 20 cycles. The divided phase starts to run at tstart, and the pulse's corner had put a time point there, whereas without it one step straddled tstart. lz_phase now lands a step on tstart itself.

| figure (tt, nominal blocks, model) | pulse reference | digital reference |
|---|---|---|
| lock run, time points a cycle over 800 ns | 115 | 94 |
| lock run, time points a cycle once locked (600 to 840 ns) | 112 | 89 |
| cold start at 5.1 GHz, time points for 31.08 µs | 1.772 million | 1.446 million |
| cold start, CPU seconds (both runs side by side) | 52.8 | 45.6 |
| cold start, CPU seconds a microsecond | 1.70 | 1.46 |

The sampled errors of the two lock runs differ by up to 0.091 ps, and each lies within 0.060 ps of the same deck run with a 10 fs landing, so the difference is the 50 fs landing of each edge in either run. The cold starts (start gain 10 % low) went through the same states at the same times (locked at 22.400 µs), ended with the same G word (34.004) and trim code (14), and read a residue after the code table of 0.326 ps against 0.327 ps. The runs were made by hand in build/exp on the tree of 42ae789 with the change. The remaining points lie mostly on the approach to the group of ref_d, div and sense clock edges and pump corners, where each accepted step covers a quarter of the gap and costs one rejected step besides (not cut yet).
