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

Every figure below is from the schematic (hand-written transistor netlists with estimated wire loads), from the behavioural model fitted to block runs at the same corner, or from the zero-delay logic bench, as marked. None comes from an extracted layout or a doubled-wire run. The table comes from `signoff run signoff/lizendo.toml` in one run of .ci/run on a clean clone of commit 5b36f5b, whose bench logs lie in build/signoff/lizendo/spec/BENCH/CORNER/command.log. The commits after it raise the time limits of the vco, dtc and dtc_edges benches and change signoff/pending and documents only. In that run the vco bench at ss_hot ran into its 30-minute limit while the machine also carried a Poincaré sweep, so it gave no figure there. The same bench at ss_hot, run by hand on the final tree with the machine otherwise idle, took 9.4 minutes and gave 1.17 GHz, 7.76 GHz, 133 % and 1.34 MHz/V (schematic), as the CI run before it did. The Poincaré sweeps and the spur come from `make poincare`, which runs outside CI (doc/sweeps.md).

| row (limit) | tt | ss_hot | ff_cold | run, source |
|---|---|---|---|---|
| lowest frequency, lowest band (at most 4.0 GHz) | 1.92 GHz | no value (timed out) | 3.13 GHz | bench vco, schematic |
| highest frequency, highest band (at least 6.4 GHz) | 10.04 GHz | no value (timed out) | 12.80 GHz | bench vco, schematic |
| band overlap (at least 25 % of spacing) | 175 % | no value (timed out) | 243 % | bench vco, schematic |
| ring frequency against the enable driver's supply (±100 MHz/V) | 0.94 MHz/V | no value (timed out) | -0.02 MHz/V | bench vco, schematic |
| DTC range usable at the loop's timing (at least 275 ps, binding at ff_cold) | 595 ps | 455 ps | 325 ps | bench dtc, schematic |
| false ref_d edges, code sweep (none) | 0 | 0 | 0 | bench dtc, schematic |
| false ref_d edges, boundary crossings and full-scale jumps (none) | 0 | 0 | 0 | bench dtc_edges, schematic |
| Icp·R2 at the loop's pump code against the design product (±5 %) | +1.16 % | -4.40 % | +6.64 % (not met) | bench pump, schematic |
| closed-loop bandwidth over 25 channels (4 to 16 MHz) | 4.81 to 9.71 MHz | 7.17 to 10.82 MHz | 3.33 to 8.40 MHz (not met) | bench model, loop equations with the measured detector gain and each band's slope at both window ends |
| phase margin over 25 channels (at least 50°) | 61.7° | 56.2° | 52.5° | bench model, same |
| sense trim, largest step (at most 1 ps) | 0.55 ps | 0.57 ps | 0.60 ps | bench model, pump.trim_skews, schematic |
| sense trim range around code 16 | −8.6 to +8.0 ps | −8.9 to +8.4 ps | −8.8 to +8.2 ps | bench model, same |
| sense decision at the best code against the balance point (±0.5 ps) | +0.02 ps | -0.14 ps | -0.16 ps | bench model, core_transfer and trim skews, schematic |
| detector offset between balance and sense decision, 5 seeds, sigma | 0.57 ps | 1.17 ps | 0.26 ps | bench model, seeded lz_pfd and lz_cp mismatch (10 mV), schematic |
| largest seed offset | +0.91 ps | -2.81 ps | +0.84 ps | bench model, same |
| cold start to locked with G settled, worst of 4.0, 5.1 and 6.3 GHz, worst detector seed, G 10 % low at the start (at most 30 µs) | 21.9 µs (5.1 and 6.3 GHz) | 21.9 µs (5.1 and 6.3 GHz) | 21.9 µs (5.1 and 6.3 GHz) | bench model, model with lz_ctrl through d_cosim |
| G after the fractional cold starts against the ideal gain, worst (within 2 %) | -0.81 % | -1.15 % | -0.36 % | bench model, same |
| integrated jitter 10 kHz to 100 MHz at 5.1 GHz, estimate (at most 5 ps) | 3.82 ps | 5.64 ps (not met) | 2.87 ps | bench model, estimate from .noise and the ring's impulse sensitivity, shaped by the loop |
| of which the ring | 3.75 ps | 5.05 ps | 2.85 ps | bench model, same |
| free-running ring at 1 MHz offset, estimate | -74.6 dBc/Hz | -73.3 dBc/Hz | -76.0 dBc/Hz | bench model, same |
| lock error at 5.1 GHz, 20 ps step (at most 2 ps) | 0.54 ps |  |  | bench loop, full transistor deck, schematic |
| ten-cycle check, count and correction sign (1) | 1 |  |  | bench loop, same run |
| false ref_d edges in the loop run (none) | 0 |  |  | bench loop, same run |
| model against transistors on the 20 ps step (at most 20 %) | 11.4 % |  |  | bench loop, model and schematic |
| power of the analog blocks (at most 30 mW) | 1.16 mW |  |  | bench loop, same run |
| logic bench failures (none), checks (at least 200) | 0, 2552 | | | bench logic, 50 cases around a behavioural loop, zero-delay RTL |
| outputs unknown after reset (none) | 0 | | | bench logic, Icarus reset test |
| Poincaré sweeps, 25 channels each way (no interval without lock) | 0 MHz, 25 channels each way | not run | not run | make poincare (bench sweep), model; doc/sweeps.md |
| worst fractional spur over the calibrated channels (at most −30 dBc) | −48.8 dBc at 5.8 GHz, a floor of the model divider, with the nominal DTC | not run | not run | make poincare (bench sweep), model; doc/sweeps.md |

The fractional error is cancelled by the DTC. In the model at 5.1 GHz with the LMS off and the ideal gain, the divider edge moves 1.19 ps peak to peak at the phase detector (tt), against 160.3 ps with the DTC code held at 0 (bench model, r1_nominal_gain_pp_ps and r1_code0_pp_ps).

The cold starts run lz_ctrl through d_cosim from reset, with the start gain 10 % below the ideal gain of the measured delay line, at 4.0, 5.1 and 6.3 GHz at every corner. Each corner first runs five seeds of 10 mV threshold mismatch on every device of lz_pfd and lz_cp as lz_core drives them, moves the model onto the seed whose offset between the pump's balance point and the sense decision is largest (+0.91, −2.81 and +0.84 ps at tt, ss_hot and ff_cold), and runs the three channels with it. The fractional channels lock after 21.9 µs at every corner (bias 1.0 µs, band search 4.2 µs, acquire 2.0 µs, two trim searches 6.4 µs, calibration 8.2 µs), with G within −1.15 % of the ideal gain at worst (ss_hot, 5.1 GHz), and the sense trim settles on code 14, 20 to 21 and 14. The integer channel at 4.0 GHz skips calibration, keeps G at its start word and locks after 10.5 to 11.0 µs (bench model, coldstart_* and mismatch_*). The seeded runs and cold starts take about 2500 CPU s a corner.

The jitter row is an estimate, because ngspice devices are silent in a transient. The ring's impulse sensitivity comes from small charge kicks in one transient, its device noise from .noise at frozen points of its cycle, and the pump, filter, bias, DTC and reference noise from .noise of each block, each shaped by the loop's transfer at the lock point and integrated from 10 kHz to 100 MHz (lizendo/noise.py, doc/noise.md). The estimate is 3.82, 5.64 and 2.87 ps at tt, ss_hot and ff_cold (bench model, jitter_ps), so the row misses at ss_hot. The ring gives most of it at every corner, and at ss_hot the pump's flicker adds 2.44 ps below about 200 kHz; neither cause is traced yet. doc/figures/phase_noise.png shows ss_hot by source.

The transistor loop at tt starts from the filter voltages that the model finds at the same corner and band, with a 20 ps phase error, and runs until the model started the same way meets the lock row with 0.5 ps to spare. The run lasted 180 ns. The transistor deck and its pre-runs take 1964 s of CPU (cpu_s), and the whole loop bench at tt, with its block runs and the model, takes 3833 s (bench_cpu_s). The loop rests where the net filter charge per cycle crosses zero, at −0.93 ps (charge_balance_ps), against −0.49 ps for the phase detector driven as in lz_core (detector_balance_ps). Over the last 20 cycles the error lies within 0.54 ps of the final value of the tail (lock_error_ps). At ss_hot and ff_cold the loop bench runs no transistor loop yet, because the two-run form is not built.

Rows not met yet, and every part not built yet, are listed in signoff/pending with their reasons.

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
