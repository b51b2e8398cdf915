# Lizendo

Lizendo is a fractional-N clock generator IP for the forwarded clock of a die-to-die link, designed on the ASAP7 predictive FinFET kit. It synthesises 4.0 to 6.4 GHz from a 500 MHz reference (a divide ratio of 8.0 to 12.8) at 0.7 V ±5 % from −40 to 125 °C. A first-order accumulator switches a multi-modulus divider between N and N+1, and a digital-to-time converter (DTC) delays the reference by the accumulator residue, so the phase detector sees almost no fractional error. A sign-sign LMS loop in the logic trims the DTC gain from the phase detector's sense flop, whose decision point is itself trimmed by the logic. The loop is a type-II charge-pump PLL with a third-order filter.

```
 ref ─►[lz_dtc]─ref_d─►[lz_pfd]─up,dn─►[lz_cp]─►[lz_lf]─vtune─►[lz_vco]─ring─►[lz_outbuf]─► clk_out
          ▲ dtc[8:0]      ▲  │early                 ▲ preset        ▲ band[5:0]  │
          │               │div                      │ vmid          │            ▼
          │               └──────────[lz_mmd]◄──────┼───────────────┼──────── ring
          │                             ▲ modsel[2:0]                │
 ┌────────┴─────────────────────────────┴────────────┴───────────────┴────────────┐
 │ lz_ctrl (SystemVerilog, clocked by ref): sequencer, band search, sense trim, LMS, │
 │ lock monitor, accumulator and DTC code, registers                                 │
 └───────────────────────────────────────────────────────────────────────────────────┘
```

Every analog block is a hand-written SPICE subcircuit in spice/, and lz_core connects them. The logic is rtl/lz_ctrl.sv. The behavioural loop model is an ngspice deck with a Verilog-A phase model built by OpenVAF (model/lz_phase.va) and lz_ctrl co-simulated through XSPICE d_cosim with Verilator.

## Results

Every figure below is from the schematic (hand-written transistor netlists with estimated wire loads), from the behavioural model fitted to block runs at the same corner, or from the zero-delay logic bench, as marked. None comes from an extracted layout or a doubled-wire run. The table comes from `signoff run signoff/lizendo.toml` in one run of .ci/run on a clean clone of commit a68cc2c with an empty HOME, whose bench logs lie in build/signoff/lizendo/spec/BENCH/CORNER/command.log. The commits after it change documents and signoff/pending, and in lizendo/noise.py move the header parsing of the two raw-file readers into one function and correct a docstring; pytest and both readers on that run's raw files gave the same results, but the whole CI was not run again. The Poincaré sweeps and the spur come from `make poincare`, which runs outside CI (doc/sweeps.md), on earlier versions of the blocks.

| row (limit) | tt | ss_hot | ff_cold | run, source |
|---|---|---|---|---|
| lowest frequency, band 0 at the window bottom (at most 4.0 GHz) | 2.57 GHz | 1.86 GHz | 3.54 GHz | bench vco, schematic |
| highest frequency, band 63 at the window top (at least 6.4 GHz) | 13.54 GHz | 11.95 GHz | 14.97 GHz | bench vco, schematic |
| band overlap (at least 25 % of spacing) | 194 % | 95 % | 364 % | bench vco, schematic |
| ring against the enable driver's supply (±100 MHz/V) | −2.55 MHz/V | −5.24 MHz/V | +0.69 MHz/V | bench vco, schematic |
| ring against the band drivers' supply (±100 MHz/V) | −2.57 MHz/V | −3.60 MHz/V | +10.96 MHz/V | bench vco, schematic |
| tuning gain ratio over the window (at most 1.5) | 1.086 | 1.096 | 1.252 | bench vco, schematic |
| tuning range of a band in spacings (at least 1.6) | 2.91 | 1.92 | 4.61 | bench vco, schematic |
| duty cycle at the output (47 to 53 %) | 51.1 % | 51.5 % | 50.7 % | bench vco, schematic |
| ring power (at most 3.0 mW at tt) | 2.88 mW | 2.23 mW | 4.02 mW | bench vco, schematic |
| bank span (at least 1.6 times the corner spread of band 63, 3.18) | 4.71 | 5.97 | 3.63 | bench vco, schematic |
| DTC range at the loop's timing (at least 275 ps) | 595 ps | 452 ps | 325 ps | bench dtc, schematic |
| largest code within 0.85 ns | 511 | 211 | 511 | bench dtc, schematic |
| DTC step, mean | 1.16 ps | 2.14 ps | 0.64 ps | bench dtc, schematic |
| code table from stage delays against the chain (at most 0.5 ps) | 0.067 ps | 0.200 ps | 0.034 ps | bench dtc, schematic |
| false ref_d edges, code sweep; lost edges and hot switches are also none (none) | 0 | 0 | 0 | bench dtc, schematic |
| false ref_d edges, boundary crossings and full-scale jumps (none) | 0 | 0 | 0 | bench dtc_edges, schematic |
| Icp·R2 against the design product (±5 %) | +0.40 % | −1.48 % | +1.30 % | bench pump, schematic |
| Icp·R2 with vdd 5 % low and high (±5 %) | −0.53 %, +1.17 % |  |  | bench pump, schematic |
| bias start-up (at most 1000 ns) | 42 ns | 77 ns | 23 ns | bench pump, schematic |
| closed-loop bandwidth over 25 channels at the gain's extremes (4 to 16 MHz) | 8.34 to 10.38 MHz | 6.32 to 9.15 MHz | 9.18 to 13.22 MHz | bench model, loop equations on the block runs |
| phase margin over 25 channels (at least 50°) | 62.2° | 60.9° | 62.2° | bench model, loop equations on the block runs |
| sense trim, largest step (at most 1 ps) | 0.57 ps | 0.59 ps | 0.56 ps | bench model, pump.trim_skews, schematic |
| sense trim, smallest step (at least 0.2 ps) | 0.52 ps | 0.51 ps | 0.52 ps | bench model, pump.trim_skews, schematic |
| sense decision at the best code against the balance point (±0.5 ps) | −0.11 ps | +0.13 ps | −0.24 ps | bench model, pump.trim_skews, schematic |
| detector offset, 5 seeds, sigma | 0.59 ps | 0.97 ps | 0.32 ps | bench model, seeded lz_pfd and lz_cp, schematic |
| largest detector seed offset | −1.05 ps | −2.72 ps | +1.08 ps | bench model, same |
| worst DTC seed's INL | 9.08 ps | 15.54 ps | 4.38 ps | bench model, seeded lz_dtc, schematic |
| cold start to locked with G settled, worst of 4.0, 5.1, 6.3 GHz (at most 30 µs) | 22.4 µs | 21.9 µs | 22.4 µs | bench model, model with lz_ctrl through d_cosim |
| residue at the PFD after the code table, worst seeds (at most 2 ps) | 0.83 ps | 1.04 ps | 0.65 ps | bench model, model with lz_ctrl through d_cosim |
| integrated jitter 10 kHz to 100 MHz at 5.1 GHz, estimate (at most 5 ps) | 1.83 ps | 2.42 ps | 1.41 ps | bench model, estimate from .noise and the ring's impulse sensitivity |
| of which the ring | 1.79 ps | 2.38 ps | 1.37 ps | bench model, estimate from .noise and the ring's impulse sensitivity |
| free-running ring at 1 MHz (at most −80 dBc/Hz) | −82.9 dBc/Hz | −81.4 dBc/Hz | −84.3 dBc/Hz | bench model, estimate from .noise and the ring's impulse sensitivity |
| ring kicks of two charges (within 5 %) | 2.9 % | 4.1 % | 2.6 % | bench model, estimate from .noise and the ring's impulse sensitivity |
| lock error at 5.1 GHz, 20 ps step (at most 2 ps) | 1.36 ps |  |  | bench loop, full transistor deck, schematic |
| ten-cycle check, count and correction sign (1) | 1 |  |  | bench loop, full transistor deck, schematic |
| false ref_d edges in the loop run (none) | 0 |  |  | bench loop, full transistor deck, schematic |
| model against transistors on the 20 ps step (at most 20 %) | 6.0 % |  |  | bench loop, model and schematic |
| power of the analog blocks (at most 30 mW) | 3.78 mW |  |  | bench loop, full transistor deck, schematic |
| logic bench failures (none), checks (at least 200) | 0, 2856 (67 cases) | | | bench logic, zero-delay RTL around a behavioural loop |
| code table residue (at most 2 ps), settling (at most 4096 cycles), fitted gain (within 2 %) | 1.38 ps, 1536 cycles, 0.48 % | | | bench logic, same |
| outputs unknown after reset (none) | 0 | | | bench logic, Icarus reset test |
| Poincaré sweeps, 25 channels each way (no interval without lock) | 0 MHz, 25 channels each way, earlier blocks | not run | not run | make poincare (bench sweep), model; doc/sweeps.md |
| worst fractional spur over the calibrated channels (at most −30 dBc) | −48.8 dBc at 5.8 GHz, earlier blocks and the nominal DTC | not run | not run | make poincare (bench sweep), model; doc/sweeps.md |

The fractional error is cancelled by the DTC. In the model at 5.1 GHz with the LMS off and the ideal gain, the divider edge moves 1.21, 3.00 and 0.56 ps peak to peak at the phase detector (tt, ss_hot, ff_cold), against about 162 ps with the DTC code held at 0 (bench model, r1_nominal_gain_pp_ps and r1_code0_pp_ps).

The cold starts run lz_ctrl through d_cosim from reset, with the start gain 10 % below the ideal gain, at 4.0, 5.1 and 6.3 GHz at every corner. Each corner first runs five seeds of 10 mV threshold mismatch on every device of lz_pfd and lz_cp and four of lz_dtc. The model takes the detector seed whose offset between the pump's balance point and the sense decision is largest (−1.05, −2.72 and +1.08 ps, seeds 3, 2 and 4 at tt, ss_hot and ff_cold) and the segmented delay line of the DTC seed with the largest INL (seed 2 at every corner, 9.08, 15.54 and 4.38 ps). After calibrate, lz_ctrl keeps one DTC code for each accumulator value and adapts it on early (doc/lz_ctrl.md), so the static INL of the seed cancels at the codes in use: the residue at the phase detector after the code table is 0.83, 1.04 and 0.65 ps at tt, ss_hot and ff_cold, against 2.92, 0.59 and 0.28 ps after calibrate alone. The integer channel at 4.0 GHz skips calibration and keeps G at its start word.

The jitter row is an estimate, because ngspice devices are silent in a transient. The ring's impulse sensitivity comes from small charge kicks in one transient, its device noise from .noise at frozen points of its cycle, and the pump, filter, bias, DTC and reference noise from .noise of each block, each shaped by the loop's transfer at the lock point and integrated from 10 kHz to 100 MHz (lizendo/noise.py, doc/noise.md). The ring gives most of it at every corner. doc/figures/phase_noise.png shows tt by source.

The transistor loop at tt starts from the filter voltages that the model finds at the same corner and band, with a 20 ps phase error, and runs until the model started the same way meets the lock row with 0.5 ps to spare (220 ns). doc/figures/lock_tt.png shows it. At ss_hot and ff_cold the loop bench runs no transistor loop yet, because the two-run form is not built.

Rows not met yet, and every part not built yet, are listed in signoff/pending with their reasons.

### Processor time

In that run .ci/run took 90.4 processor-minutes (user plus system, /usr/bin/time) and 34.5 minutes of wall time on 8 cores. Each bench's processor time (bench_cpu_s, CPU seconds) was:

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop (transistor deck 1533 s, its pre-runs 95 s) | 1782 | 0.9, no run | 1.0, no run |
| model | 789 | 760 | 910 |
| vco | 136 | 132 | 159 |
| dtc | 39 | 35 | 35 |
| dtc_edges | 56 | 34 | 59 |
| pump | 16 | 13 | 14 |
| logic (no corners) | 169 | | |
| fault lms_regressor_sign, logic bench | 118 | | |
| fault pump_sink_ratio, pump bench | 14 | 14 | 11 |
| fault dtc_latch_bypass, dtc_edges bench | 7 | 12 | 8 |

The rest, about 100 s, is the Python environment, the model build and the tests. The spec group of `signoff run` took 1870 s of wall time and the faults 121 s. The loop bench at tt is the longest single run (30 minutes of wall time on the loaded machine, against 24 minutes run alone), so it sets the wall time of the whole run, which is within 30 s of its 35-minute budget.

## Running

Two commands run on a fresh clone, with the tools listed below on the machine, and a third runs the long sweeps outside CI:

| what | command |
|---|---|
| the main job: the closed loop on transistors at tt, with its block runs and the model | `make lock` |
| the tests | `make test` |
| the Poincaré sweeps and the spur at one corner, outside CI (about 2 hours on two cores) | `make poincare CORNER=tt` |

Both create the Python environment in build/venv from requirements.txt and build the OpenVAF model and the Verilator library that d_cosim loads before they run. `make lock` runs `signoff sim signoff/lizendo.toml loop --corner tt`. The whole check of the project is `bash .ci/run`, which runs `make test` and then `signoff run signoff/lizendo.toml`, and prints signoff/pending. A bench can also be run alone at one corner, for example `LIZENDO_CORNER=ss_hot build/venv/bin/python -m lizendo.bench dtc`, which works in build/local/dtc/ss_hot.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, OpenVAF, Verilator 5, Icarus Verilog, GNU make, a C++ compiler, Python 3.11 with venv (the packages in requirements.txt are installed by make), the ASAP7 kit under $PDK_ROOT, and `signoff`, the sign-off tool. `signoff run` prints a verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## Repository

| folder | holds |
|---|---|
| spice/ | one block a file, and lz_core |
| rtl/, tb/ | lz_ctrl, its logic bench with the behavioural loop, the reset test and the band tables the logic bench reads |
| model/ | the Verilog-A phase model and the d_cosim wrapper |
| lizendo/ | measurements, loop equations, the model and the benches that signoff calls |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet notes, the design review, design failures, plots |
| tests/ | pytest, and the planted faults in tests/faults |
