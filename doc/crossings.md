# Crossings

The crossings of the specification's ranges are run once outside CI on each block's shortest bench. They are ss_cold (ss, 0.665 V, −40 °C, passives ×1.2) and ff_hot_low (ff, 0.665 V, 125 °C, passives ×0.8), set with LIZENDO_CORNER. The passives-against-transistors crossings (tt_rc_low, tt_rc_high) are defined in lizendo/spice.py but were not run yet. Every figure below is from the schematic.

| block | run | ss_cold | ff_hot_low |
|---|---|---|---|
| lz_vco | `LIZENDO_CORNER=... python3 -m lizendo.bench vco` | first ring: f_low 1.406 GHz, f_high 8.387 GHz, overlap 161.5 % of spacing; not run on the present ring | first ring: f_low 2.271 GHz, f_high 9.835 GHz, overlap 185.5 % of spacing, bank span 3.90; not run on the present ring |
| lz_dtc | `LIZENDO_CORNER=... python3 -m lizendo.bench dtc` | range 807.9 ps, INL 2.42 ps, steps back at each 64-code boundary, largest code within 0.85 ns 314 | range 444.2 ps, INL 1.20 ps, largest code within 0.85 ns 511 |
| lz_mmd | `LIZENDO_CORNER=... python3 -m lizendo.mmd 8.32` | every ratio 8 to 15 right, retiming right, delay 81.3 ps | every ratio right at 8.32 GHz and 4.0 GHz, delay 63.6 ps |
| lz_bias | `LIZENDO_CORNER=... python3 -m lizendo.bench pump` | Icp·R2 −0.08 % against the design product | Icp·R2 −1.93 % |
| lz_cp | `pump_currents`, code 2 | up and down within 0.43 % over the window | within 1.05 % |
| lz_pfd | `pfd_transfer` | not run | not run |
| lz_track | `vco.track_run` and `vco.track_step_run` | gm 1.19 µS, gout 86 nS, offset −1.3 mV, hold leakage 21 pA, tracking slope within 1.1 % of the operating points, reset to 1 mV from vmid in 446 ns | gm 1.67 µS, gout 211 nS, offset +2.9 mV, hold leakage 671 pA, slope within 0.3 %, reset in 77 ns |

The lz_bias row is from the threshold-difference reference (doc/failures/bias-supply-reference.md). The other rows were run on earlier versions of the blocks and are not rerun yet. The DTC's INL at ss_cold is absorbed by lz_ctrl's code table in the loop, which the crossings do not run. The recorded run of every bench at the crossings is listed in signoff/pending (crossings).
