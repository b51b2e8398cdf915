# Code table at ss_hot ending a zone width from the anchor

## Seen

The dtc_residue row gave 2.11 ps at 5.1 GHz and 2.51 ps at 6.3 GHz at ss_hot in the model bench, against 2 ps, while the residue after calibration was 0.32 and 0.59 ps. The 6.3 GHz cold start of that bench (lz_dtc seed 2, detector seed 2, model with lz_ctrl through d_cosim) was run again alone with the DTC code and register 12 (zone trim, zone width, lifts) recorded, and gave the same 0.59 and 2.51 ps. The table and the three paragraphs below it come from that run.

| phase | codes of x = 0 (anchor), 2, 4, 1, 3 | error, anchor and x = 2, 4, 1, 3 | zone trim and width |
|---|---|---|---|
| last 500 cycles of calibrate | 0, 30 and 31, 62, 15 and 16, 47 and 48 | pattern of 0.59 ps | dithered |
| second trim search | 0, 30, 62, 16, 48 | −3.70, −3.99, −3.63, −1.27, −0.74 ps | 21, 5 |
| first 40 cycles of locked (G's line) | 0, 31, 62, 15, 46 | −3.7 ps rising, relative +1.85, +0.11, −0.90, −2.45 ps | 19, 5 |
| last 500 cycles | 0, 29, 61, 15, 46 | −1.11, −3.43, −3.11, −2.06, −3.62 ps | 17, 5 |

x is M − 1 − acc, with K = 3 and M = 5. The locked table starts again from G's line, whose codes differ from the ones that calibrate left, so the mean delay of ref_d steps and the loop settles from it. Over the first 110 cycles of locked every error rose together by 2.8 ps, the anchor's from −3.71 to −0.93 ps. An entry steps after four readings in a row past a zone edge (eight fractional periods, 40 cycles) and the zone after eight readings of the anchor (sixteen periods, 80 cycles), so the entries followed this common drift before the zone did. x = 2 stepped from 31 to 30 after 40 cycles and to 29 after 90, and x = 4 from 62 to 61 after 70, while the zone trim moved from 19 to 17 between cycles 125 and 200. Neither a lift nor a widening took place, and after about 300 cycles no code moved again.

The zone was 5 trim steps wide, 2.79 ps with the model's trim step of 0.557 ps, against a DTC step of 2.14 ps. Once the loop had settled, the anchor sat 0.3 ps below the zone's upper edge and the four entries 0.95 to 2.51 ps below the anchor, all inside the zone, so the residue stayed at 2.51 ps.

G's line itself was no better. Its errors against the anchor spanned 4.3 ps, because the 0.59 ps after calibration comes from codes that dither between neighbours and so sit between whole codes on average. The whole codes nearest the anchor's edge are 0, 30, 62, 15 and 47, at −0.30, +0.11, −0.90 and −0.31 ps from it, 1.0 ps in all.

The run at 5.1 GHz is sensitive to the same race. The bench's deck, run again with the register port reading register 12 in place of the gain register, gave 0.94 ps after the table (codes 0, 68, 57, 39, 18) in place of 2.11 ps, because the changed read moves the times of the digital events and with them the loop's trajectory through the drift.

## Cause

Two properties of the locked table, both shown by the run above. The entries answered the loop's common drift faster than the zone followed the anchor, so codes left their place while every edge was moving together. And a zone wider than one DTC step let the anchor rest anywhere inside it, so the entries settled up to a zone width (2.79 ps at ss_hot) from the anchor rather than within half a zone of it. With the filter before R2 and R3 were changed the same corner gave 1.02 ps. That the new filter's settling after the restart of the table makes the difference is likely but not traced.

## Fix

In locked the anchor decides at the centre of the zone, one trim step wide for an odd zone width and two for an even one. The trim takes the centre point on the falling edge before the anchor's cycle and the zone edge again on the falling edge inside it. An entry's reading counts only while the anchor has no count toward moving the zone on the same side, so a drift that moves the anchor as well is followed by the zone alone. The entries then end on codes within about half a zone of the anchor's edge (doc/lz_ctrl.md, Zone in locked).

The decks of the model bench's cold starts, run again with the rebuilt library (ngspice, one process each, model with lz_ctrl through d_cosim), gave the residue after the table below. The ss_hot decks ran unchanged, and the tt deck recorded the DTC code as well, which changes only what is written after the transient.

| corner | channel | before | after | codes after, anchor first, in cycle order | CPU s after |
|---|---|---|---|---|---|
| ss_hot | 5.1 GHz | 2.11 ps | 0.94 ps | 0, 68, 57, 39, 18 | 52 |
| ss_hot | 6.3 GHz | 2.51 ps | 1.04 ps | 0, 30, 62, 15, 47 | 57 |
| tt | 5.1 GHz | 0.83 ps | 0.83 ps, one lift about 1000 cycles after locked | 8, 139, 106, 70, 43 | 74 |

The before figures are the bench's, and the ss_hot 5.1 GHz deck run again with the library before the fix gave the same 2.11 ps (63 CPU s). The runs with register 12 recorded gave the same figures after the fix (0.94 and 1.04 ps), where before it the two reads gave 0.94 and 2.11 ps at 5.1 GHz. The codes come from those recorded runs.

The whole model bench at ss_hot with the fix (`LIZENDO_CORNER=ss_hot python -m lizendo.bench model`, lz_dtc seed 2, detector seed 2) gave residue_pp_ps 1.04 ps (0.94 ps at 5.1 GHz and 1.04 ps at 6.3 GHz, 0.32 and 0.59 ps after calibration), G within −0.21 % of the fitted gain on both channels, locked after 21.89 µs, and bench_cpu_s 580 s (cpu_cold_starts_s 134 s).

The logic bench holds the fix with table_drift_ss_hot_6300 and table_drift_tt_5100, in which a step of the sense flop's offset of +2.0 and then −3.5 ps moves every edge at once and no code may change.

The centred anchor is not better everywhere. The logic testbench's survey at ss_hot on the bench's nominal line (20 channels, zero-delay RTL with the behavioural loop) gave 7 channels worse by 0.17 to 0.94 ps and the largest residue unchanged at 2.34 ps, with 4.2 and 4.9 GHz newly over 2 ps. The codes show why. At 4.3 GHz the table with the anchor anywhere in the zone kept the seeded line (88, 66, 44, 22, 0 for acc = 0 to 4, 1.18 ps), and the centred zone moved acc = 2 to 45 (1.88 ps), because that entry lay more than half a zone from the anchor although the whole line fitted in one zone.

A variant that held the anchor at the centre only after the zone had had to follow it kept the seeded line on every nominal channel but one, and gave 0.94, 1.04 and 0.80 ps on the three model decks. At 5.7 GHz it rang, though: three entries stepped together, the anchor moved by three fifths of a DTC step, the zone followed it by three trim steps to the centre, and the entries stepped back, every 680 cycles (3.11 ps). The logic bench also missed one case with it (table_cycles 4864). It was not kept. A rule that keeps a seeded line that fits the zone and still follows a common drift is not found yet.
