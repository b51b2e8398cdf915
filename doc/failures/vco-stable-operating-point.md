# lz_vco: ring held at a stable operating point

## Seen

With slvt inverters and the bank switched by rvt nmos devices between each ring node and its capacitor, band 18 at ss_hot did not oscillate after enable rose: all three ring nodes settled at 0.315 V and out at 0.415 V, and a 2 ps current kick of 100 µA into n1 at 1 ns died away within 0.5 ns (scratch decks of the scaled ring at vtune 0.2 V, stand-in load and lz_mmd load, schematic). Bands 0 and 63 started, and so did band 18 with rvt inverters. A transmission gate of rvt devices in place of the nmos switch left the ring in a small oscillation at about 25 GHz around the same point at tt.

## Cause

An AC run of the opened ring at its operating point (ss_hot, band 18) gave a loop gain of 1700 at 100 MHz, but its phase stalled near 20° between 2 and 10 GHz and crossed zero only at about 17 GHz, where the gain was near one. At mid supply the rvt switches have about 0.35 V of gate drive and hide the bank capacitors behind their resistance, which adds a phase lead to every stage. The slvt inverters have less gain there than rvt ones (19 against 50 at ss_hot, DC runs of one stage), so the ring no longer overcame the lead.

## Fix

The bank switches are lvt devices, which conduct well at mid supply. The switch stays in series between the ring node and a grounded capacitor, as before: switching the capacitor at its ground side instead kept the switches fully on, but an opened capacitor then floated below ground on every low swing, and the reverse conduction moved its level for several nanoseconds after every band change (period still creeping by 0.2 % 5 ns after a step from band 31 to 32, tt). With lvt series switches a ring of the same topology at 0.8 of the final widths started at every ninth band from 0 to 63 at tt, ss_hot, ff_cold, ss_cold and ff_hot_low (scratch start-up runs from power-up, stand-in load), and the final ring kept running through all 64 band steps of the vco bench at every corner it was run at.
