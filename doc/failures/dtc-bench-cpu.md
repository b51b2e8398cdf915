# DTC benches over their processor budget

## Seen

In the last CI run the dtc bench took 1459, 962 and 1195 CPU s at tt, ss_hot and ff_cold and dtc_edges 433, 296 and 381 s, against budgets of 150 and 80 CPU s a corner. The planted fault dtc_latch_bypass reruns dtc_edges at every corner. The DTC mismatch seeds (six seeds of 22 codes, a transient each) ran only outside CI, although the model needs the worst seed's delay line at every corner.

## Cause

Every run held a fixed largest step, 0.9 ps in the dtc bench and 2.9 ps in dtc_edges, which is 2,200 and 700 time points a 2 ns cycle, most of them while nothing in the line moves. A point costs about 12 ms with the whole lz_pfd as load, which is 115 of the deck's 298 devices. The dtc bench ran about 50 cycles in up to eight transients (a lead run, two batches of codes and the exit probes), each started from 0 V with a start-up cycle, so one cycle cost about 30 CPU s at tt.

## Fix

bench/dtc.sp is one plain deck for every run of the block. It starts from its operating point, which converges in 230 to 710 iterations with rshunt=1e9, and loads ref_d with the input stage of lz_pfd, taken from its netlist (every device with a terminal on ref_d or refn, and the wire loads of refn and refb). Against the whole lz_pfd the delays of codes 0, 64, 127, 200, 300 and 511 moved by at most 0.06 ps at tt (by-hand run), with 179 devices in the deck instead of 298.

The time step is trapezoidal with reltol 1e-3 and chgtol 1e-17, so the truncation error, not a fixed step, sets it, up to 50 ps in the idle parts of a cycle. A step guard holds it to 2 to 3 ps wherever something switches (see the note on the timestep too small).

The delay of a code is the sum of thirteen stage delays, and each stage's delay is set by the loads of its input and output nodes. Eight codes up to 127 show every such stage key of the codes up to 127, and two or three slower codes show the rest, so two transients of 12 to 14 cycles give the delay of every code up to max_code_085. Codes that are not patterns run directly beside them and must agree with the table within 0.5 ps (table_error_ps). The first run takes codes that leave within a high phase at every corner; the second takes only codes predicted from it to leave within 0.92 ns.

dtc_edges runs its plan (see the note on the bench order) in two transients on the same deck with a guard scaled to the corner's speed. dtc_seeds runs four seeds, each with the four or five codes that show every stage key of the seed's codes (mismatch.seed_plan), and the first seed runs one more code directly as a check. loop_table is the dtc bench's survey without the direct checks.

### Processor time

CPU s on the schematic with the machine shared by other runs (load 5 to 7 on 8 cores), bench_cpu_s of `python -m lizendo.bench NAME`, and for the model bench's DTC part the run of loop_table then dtc_seeds:

| corner | dtc | dtc_edges | loop_table | dtc_seeds | model bench, DTC part |
|---|---|---|---|---|---|
| tt | 50.0 (14 cycles) | 63.9 (26 code changes) | 51.8 | 65.1 (17 cycles) | 116.9 |
| ss_hot | 54.8 (12 cycles) | 39.9 (14 code changes) | 40.1 | 89.8 (21 cycles) | 129.9 |
| ff_cold | 45.7 (14 cycles) | 56.4 (26 code changes) | 33.4 | 37.7 (17 cycles) | 71.1 |

The same runs took from 35 % less to 40 % more at other loads, because the processor time of one job grows with the load of the machine. On the bypassed latch of tests/faults/dtc_latch_bypass.patch dtc_edges stops after its first run, in 14 to 19 CPU s (bench_cpu_s at tt, ss_hot and ff_cold).

### Accuracy

The dtc bench's survey against the same survey on a 0.5 ps largest step without guard (`python -m lizendo.dtc accuracy`, schematic):

| corner | delay error | after a straight line | range_ps | inl_ps | dnl_ps | max_code_085 |
|---|---|---|---|---|---|---|
| tt | +0.31 to +0.61 ps | 0.13 ps | 595.20 against 595.32 | 1.43 against 1.52 | 1.99 against 2.04 | 511 against 511 |
| ss_hot | +0.56 to +0.85 ps | 0.04 ps | 452.44 against 452.66 (codes 0 to 211) | 4.16 against 4.10 | 5.16 against 5.13 | 211 against 212 |
| ff_cold | −0.06 to +0.19 ps | 0.10 ps | 325.32 against 325.38 | 1.20 against 1.10 | 1.43 against 1.38 | 511 against 511 |

The table misses its direct checks by 0.09, 0.23 and 0.03 ps on the bench's step and by 0.09, 0.18 and 0.04 ps on the fine step, so that part is the stage model's own error. The bench reads delays long by up to 0.85 ps, so max_code_085 can come out one code low, as at ss_hot.

For seed 2 at ss_hot (`python -m lizendo.mismatch --limit 211 --seeds 2` with and without --direct and --fine), the codes built from stage delays on the seeds' step (chgtol 1e-16) lie within 0.34 ps of the same codes run directly, and the INL is 15.77 ps against 15.52 ps run directly and 15.76 ps on the fine step.
