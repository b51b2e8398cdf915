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

Every figure below is from the schematic (hand-written transistor netlists with estimated wire loads), from the behavioural model fitted to block runs at the same corner, or from the zero-delay logic bench, as marked. None comes from an extracted layout or a doubled-wire run. The table comes from `signoff run signoff/lizendo.toml` in one run of .ci/run on a clean clone of commit cf265b7 with an empty HOME, whose bench logs lie in build/signoff/lizendo/spec/BENCH/CORNER/command.log. The commits after it change documents and the plots in doc/figures, which were drawn from that run, and in lizendo/model.py and lizendo/poincare.py take a sweep's rising edges from the VCD changes already parsed instead of parsing the file twice; pytest passed and the forward sweep of that run at tt read the same 25 locked and 20 calibrated channels. .ci/run on a clean clone of 241fb4a, which holds these commits, ended in SIGNOFF OPEN with every failure in signoff/pending, in 147.3 processor-minutes and 28.0 minutes of wall time, and its figures are not copied into this table.

| row (limit) | tt | ss_hot | ff_cold | run, source |
|---|---|---|---|---|
| lowest frequency, band 63 at the window bottom (at most 4.0 GHz) | 2.57 GHz | 1.84 GHz | 3.57 GHz | bench vco, schematic |
| highest frequency, band 0 at the window top (at least 6.4 GHz) | 13.53 GHz | 11.88 GHz | 15.05 GHz | bench vco, schematic |
| band overlap (at least 25 % of spacing) | 193 % | 97 % | 362 % | bench vco, schematic |
| ring against the enable driver's supply (±100 MHz/V) | +2.25 MHz/V | −5.01 MHz/V | +5.22 MHz/V | bench vco, schematic |
| ring against the band drivers' supply (±100 MHz/V) | −3.70 MHz/V | −3.23 MHz/V | +1.19 MHz/V | bench vco, schematic |
| tuning gain ratio over the window (at most 1.5) | 1.115 | 1.091 | 1.286 | bench vco, schematic |
| tuning range of a band in spacings (at least 1.6) | 2.89 | 1.94 | 4.59 | bench vco, schematic |
| duty cycle at the output (47 to 53 %) | 51.1 % | 51.4 % | 50.7 % | bench vco, schematic |
| ring power (at most 3.0 mW at tt) | 2.88 mW | 2.23 mW | 4.05 mW | bench vco, schematic |
| bank span (at least 1.6 times the corner spread of band 63, 3.18) | 4.71 | 5.97 | 3.63 | bench vco, schematic |
| reach of the slow input at vmid, share of the frequency (no limit) | 35.6 % | 27.1 % | 44.1 % | bench vco, schematic |
| DTC range at the loop's timing (at least 275 ps) | 595 ps | 452 ps | 325 ps | bench dtc, schematic |
| largest code within 0.85 ns | 511 | 211 | 511 | bench dtc, schematic |
| DTC step, mean | 1.16 ps | 2.14 ps | 0.64 ps | bench dtc, schematic |
| code table from stage delays against the chain (at most 0.5 ps) | 0.067 ps | 0.200 ps | 0.034 ps | bench dtc, schematic |
| false ref_d edges, code sweep; lost edges and hot switches are also none (none) | 0 | 0 | 0 | bench dtc, schematic |
| false ref_d edges, boundary crossings and full-scale jumps (none) | 0 | 0 | 0 | bench dtc_edges, schematic |
| Icp·R2 against the design product (±5 %) | +0.40 % | −1.48 % | +1.30 % | bench pump, schematic |
| Icp·R2 with vdd 5 % low and high (±5 %) | −0.53 %, +1.17 % |  |  | bench pump, schematic |
| bias start-up (at most 1000 ns) | 42 ns | 77 ns | 23 ns | bench pump, schematic |
| closed-loop bandwidth over 25 channels at the gain's extremes (4 to 16 MHz) | 8.37 to 10.43 MHz | 6.45 to 9.16 MHz | 8.94 to 13.21 MHz | bench model, loop equations on the block runs |
| phase margin over 25 channels (at least 50°) | 62.2° | 60.9° | 62.3° | bench model, loop equations on the block runs |
| sense trim, largest step (at most 1 ps) | 0.56 ps | 0.60 ps | 0.57 ps | bench model, pump.trim_skews, schematic |
| sense trim, smallest step (at least 0.2 ps) | 0.52 ps | 0.53 ps | 0.52 ps | bench model, pump.trim_skews, schematic |
| sense decision at the best code against the balance point (±0.5 ps) | −0.13 ps | −0.22 ps | +0.21 ps | bench model, pump.trim_skews, schematic |
| detector offset, 5 seeds, sigma | 0.59 ps | 0.94 ps | 0.32 ps | bench model, seeded lz_pfd and lz_cp, schematic |
| largest detector seed offset | −1.08 ps | −2.93 ps | +0.94 ps | bench model, same |
| worst DTC seed's INL | 9.08 ps | 15.54 ps | 4.38 ps | bench model, seeded lz_dtc, schematic |
| cold start to locked with G settled, worst of 4.0, 5.1, 6.3 GHz (at most 30 µs) | 22.4 µs | 21.9 µs | 22.4 µs | bench model, model with lz_ctrl through d_cosim |
| residue at the PFD after the code table, worst seeds (at most 2 ps) | 0.79 ps | 1.02 ps | 0.66 ps | bench model, model with lz_ctrl through d_cosim |
| Poincaré sweeps, widest interval without lock, forward and backward (0 MHz) | 0 MHz | 0 MHz | 0 MHz | bench model, model with lz_ctrl through d_cosim |
| channels swept and judged in each direction (at least 25) | 25 | 25 | 25 | bench model, same |
| worst fractional spur over the 40 calibrated tails, worst DTC seed (at most −30 dBc) | −48.3 dBc | −48.6 dBc | −48.7 dBc | bench model, same |
| integrated jitter 10 kHz to 100 MHz at 5.1 GHz, estimate (at most 5 ps) | 1.85 ps | 2.45 ps | 1.41 ps | bench model, estimate from .noise and the ring's impulse sensitivity |
| of which the ring | 1.81 ps | 2.41 ps | 1.37 ps | bench model, same |
| free-running ring at 1 MHz (at most −80 dBc/Hz) | −82.9 dBc/Hz | −81.3 dBc/Hz | −84.4 dBc/Hz | bench model, same |
| ring kicks of two charges (within 5 %) | 2.2 % | 1.9 % | 1.6 % | bench model, same |
| lock error at 5.1 GHz, 20 ps step (at most 2 ps) | 1.49 ps | 1.15 ps | 0.97 ps | bench loop: full transistor deck at tt, settling run of the two-run form at ss_hot and ff_cold, schematic |
| ten-cycle check, count and correction sign (1) | 1 | 1 | 1 | bench loop: full transistor deck at tt, ten cycles of the full deck started in lock at ss_hot and ff_cold, schematic |
| model against transistors on the 20 ps step (at most 20 %) | 3.9 % | 13.8 % | 7.8 % | bench loop: model against the full deck at tt and against the settling run at ss_hot and ff_cold |
| false ref_d edges in the loop run (none) | 0 |  |  | bench loop, full transistor deck, schematic |
| power of the analog blocks (at most 30 mW) | 3.78 mW |  |  | bench loop, full transistor deck, schematic |
| drift from −40 to 125 °C and vdd ±5 % after lock: losses of lock, largest distance of vctrl from vmid | 0, 93 mV |  |  | bench model, model with lz_ctrl through d_cosim and lz_track's measured integrator |
| logic bench failures (none), checks (at least 200) | 0, 3024 (76 cases) | | | bench logic, zero-delay RTL around a behavioural loop |
| code table residue (at most 2 ps), settling (at most 4096 cycles), fitted gain (within 2 %) | 1.38 ps, 1536 cycles, 0.48 % | | | bench logic, same |
| outputs unknown after reset (none) | 0 | | | bench logic, Icarus reset test |

The fractional error is cancelled by the DTC. In the model at 5.1 GHz with the LMS off and the ideal gain, the divider edge moves 1.23, 2.94 and 0.51 ps peak to peak at the phase detector (tt, ss_hot, ff_cold), against about 162 ps with the DTC code held at 0 (bench model, r1_nominal_gain_pp_ps and r1_code0_pp_ps).

The cold starts run lz_ctrl through d_cosim from reset, with the start gain 10 % below the ideal gain, at 5.1 and 6.3 GHz at every corner, and the forward Poincaré sweep's first channel is the cold start at 4.0 GHz. Each corner first runs five seeds of 10 mV threshold mismatch on every device of lz_pfd and lz_cp and four of lz_dtc. The model takes the detector seed whose offset between the pump's balance point and the sense decision is largest (−1.08, −2.93 and +0.94 ps, seeds 3, 2 and 4 at tt, ss_hot and ff_cold) and the segmented delay line of the DTC seed with the largest INL (seed 2 at every corner, 9.08, 15.54 and 4.38 ps). After calibrate, lz_ctrl keeps one DTC code for each accumulator value and adapts it on early (doc/lz_ctrl.md), so the static INL of the seed cancels at the codes in use: the residue at the phase detector after the code table is 0.79, 1.02 and 0.66 ps at tt, ss_hot and ff_cold, against 2.92, 0.69 and 0.36 ps after calibrate alone. The integer channel at 4.0 GHz skips calibration and keeps G at its start word. The model bench writes as code limit the largest code within 0.85 ns that the dtc survey gives at its corner, 211 at ss_hot and 511 at tt and ff_cold, and the logic bench writes the same limits with each corner's band table. A part keeps the reset value of 511 at every corner (doc/lz_ctrl.md).

The Poincaré sweeps run every channel of the 100 MHz raster upward from a cold start at 4.0 GHz and downward from one at 6.4 GHz, on the same seeded circuit, through lz_ctrl's own channel hops: one frequency count on the present band, a step to a neighbour, the whole search only beyond two bands, and a shorter trim search (doc/lz_ctrl.md). A fractional channel runs 9,216 reference cycles from its divide write and an integer one 4,096, and a channel passes when it reaches locked and its error, sampled once per reference period, holds within 2 ps over the last 250 cycles. Every channel locked in both directions at every corner, with at least 1,088 cycles in locked before the next write. The spur is the worst over the 40 calibrated fractional tails, and it lies at 200 MHz on the model divider's retiming floor (doc/sweeps.md). doc/figures/poincare_tt.png shows the map at tt from that run.

The jitter row is an estimate, because ngspice devices are silent in a transient. The ring's impulse sensitivity comes from small charge kicks in one transient, its device noise from .noise at frozen points of its cycle, and the pump, filter, bias, DTC and reference noise from .noise of each block, each shaped by the loop's transfer at the lock point and integrated from 10 kHz to 100 MHz (lizendo/noise.py, doc/noise.md). The ring gives most of it at every corner. doc/figures/phase_noise.png shows tt by source.

The transistor loop at tt starts from the filter voltages that the model finds at the same corner and band, with a 20 ps phase error, and runs until the model started the same way meets a lock error of 1.2 ps (260 ns, doc/failures/loop-lock-run-margin.md). doc/figures/lock_tt.png shows it. At ss_hot and ff_cold the loop bench runs the two runs that the specification allows in place of the full lock run. The settling run has lz_ring, a behavioural ring and divider fitted to a free run of the transistor ring and divider at the corner, around the transistor lz_bias, lz_dtc, lz_pfd, lz_cp, lz_lf and lz_track, and gives the lock error and the model agreement (253 and 181 ns). The ten-cycle run is the full transistor deck, started from every node of the end of the settling run and, for the ring and the divider, of a free run taken at the same divider phase, and gives the ten-cycle check: the right divider count, and a slope of pump charge against phase error within half and twice that of the settling run. lock_run prints 1 for the full deck and 2 for the two-run form. At ss_hot and ff_cold the loop bench's power_mw is that of the settling run, whose ring and divider are behavioural, and is not the loop's power.

lz_vco has a slow second tuning input that lz_track drives from an integrator of vctrl against vmid while lz_ctrl asserts track, in locked alone (doc/drift.md). In a model run at tt the loop locked at 5.1 GHz and the ring was then moved between its −40 °C and 125 °C curves and the supply by ±5 %, at 11 °C/µs (31.6 MHz/µs), and back: lock held, vctrl stayed within 93 mV of vmid, most of it the lag of the slow path behind that ramp, and the slow input used 22 % of its range. With track held low the same drift took vctrl 134 mV outside the control window.

Rows not met yet, and every part not built yet, are listed in signoff/pending with their reasons. The design review's findings on the hops, the slow input, the two-run form and the sweeps are in doc/design_review.rst, and two of them (the slow input's reset at a short enable pulse, and its walk over many hops) are open.

### Processor time

In that run .ci/run took 162.4 processor-minutes (9283 s user plus 460 s system, /usr/bin/time) and 28.4 minutes of wall time on 8 cores. Each bench's processor time (bench_cpu_s, CPU seconds) was:

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop (tt: transistor deck 1133 s; ss_hot and ff_cold: settling run 509 and 404 s, ten cycles 76 and 132 s) | 1320 | 780 | 816 |
| model (sweeps 1183, 1177 and 1180 s; drift runs at tt 152 s) | 1978 | 1772 | 1891 |
| vco | 159 | 152 | 185 |
| dtc | 42 | 45 | 40 |
| dtc_edges | 46 | 25 | 37 |
| pump | 16 | 12 | 13 |
| logic (no corners) | 154 | | |
| fault lms_regressor_sign, logic bench | 117 | | |
| fault pump_sink_ratio, pump bench | 11 | 9 | 9 |
| fault dtc_latch_bypass, dtc_edges bench | 6 | 9 | 6 |

The rest, about 110 s, is the Python environment, the model build and the tests. The spec group of `signoff run` took 1508 s of wall time and the faults 120 s. The same checks on the commit before (0dfc7e4, a 220 ns tt run) took 194.3 processor-minutes and 34.8 minutes of wall time, with every bench 15 to 25 % slower. The cause of that spread was not traced, so the processor time of one run can differ from the next by that much.

## Running

Two commands run on a fresh clone, with the tools listed below on the machine, and two more run long checks outside CI:

| what | command |
|---|---|
| the main job: the closed loop on transistors at tt, with its block runs and the model | `make lock` |
| the tests | `make test` |
| the Poincaré sweeps with 16,384 cycles a fractional channel at one corner, outside CI | `make poincare CORNER=tt` |
| each block's shortest bench and the loop equations at the crossings ss_cold, ff_hot_low, tt_rc_low and tt_rc_high, outside CI (about 20 processor-minutes a crossing, doc/crossings.md) | `make crossings` |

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
