# Crossings

The crossings of the specification's ranges are run once outside CI on each block's shortest bench. They are ss_cold (ss, 0.665 V, −40 °C, passives ×1.2) and ff_hot_low (ff, 0.665 V, 125 °C, passives ×0.8), set with LIZENDO_CORNER. The passives-against-transistors crossings (tt_rc_low, tt_rc_high) are defined in lizendo/spice.py but were not run yet. Every figure below is from the schematic.

| block | run | ss_cold | ff_hot_low |
|---|---|---|---|
| lz_vco | `LIZENDO_CORNER=... python3 -m lizendo.bench vco` | f_low 1.406 GHz, f_high 8.387 GHz, overlap 161.5 % of spacing (before the enable-low hold of src was added) | f_low 2.271 GHz, f_high 9.835 GHz, overlap 185.5 % of spacing, bank span 3.90 |
| lz_dtc | `LIZENDO_CORNER=... python3 -m lizendo.bench dtc` | range 807.9 ps, INL 2.42 ps, steps back at each 64-code boundary, largest code within 0.85 ns 314 | range 444.2 ps, INL 1.20 ps, largest code within 0.85 ns 511 |
| lz_mmd | `LIZENDO_CORNER=... python3 -m lizendo.mmd 8.32` | every ratio 8 to 15 right, retiming right, delay 81.3 ps | every ratio right at 8.32 GHz and 4.0 GHz, delay 63.6 ps |
| lz_bias | `bias_figures` in lizendo/pump.py | Icp·R2 −5.9 % from nominal, start-up 75 ns | Icp·R2 −4.9 %, start-up 38 ns |
| lz_cp | `pump_currents`, code 2 | up and down within 0.43 % over the window | within 1.05 % |
| lz_pfd | `pfd_transfer` | not run | not run |

The DTC at ss_cold, the bias at ss_cold and the oscillator bank span at ff_hot_low miss their budgets. They are listed in signoff/pending (dtc_inl, bias_icp_r2, vco_bank_span).
