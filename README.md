# Lizendo

Lizendo is a fractional-N clock generator IP for the forwarded clock of a die-to-die link, designed on the ASAP7 predictive FinFET kit. It synthesises 4.0 to 6.4 GHz from a 500 MHz reference (a divide ratio of 8.0 to 12.8) at 0.7 V ±5 % from −40 to 125 °C. A first-order accumulator switches a multi-modulus divider between N and N+1, and a digital-to-time converter (DTC) delays the reference by the accumulator residue, so the phase detector sees almost no fractional error. An LMS loop will trim the DTC gain in the background. The loop is a type-II charge-pump PLL with a third-order filter.

```
 ref ─►[lz_dtc]─ref_d─►[lz_pfd]─up,dn─►[lz_cp]─►[lz_lf]─vtune─►[lz_vco]─ring─►[lz_outbuf]─► clk_out
          ▲ dtc[8:0]      ▲  │early                 ▲ preset        ▲ band[5:0]  │
          │               │div                      │ vmid          │            ▼
          │               └──────────[lz_mmd]◄──────┼───────────────┼──────── ring
          │                             ▲ modsel[2:0]                │
 ┌────────┴─────────────────────────────┴────────────┴───────────────┴────────────┐
 │ lz_ctrl (SystemVerilog, clocked by ref): registers, start field, accumulator,    │
 │ DTC code                                                                          │
 └───────────────────────────────────────────────────────────────────────────────────┘
```

Every analog block is a hand-written SPICE subcircuit in spice/, and lz_core connects them. The logic is rtl/lz_ctrl.sv. The behavioural loop model is an ngspice deck with a Verilog-A phase model built by OpenVAF (model/lz_phase.va) and lz_ctrl co-simulated through XSPICE d_cosim with Verilator.

## Results

Every figure below is from the schematic (hand-written transistor netlists with estimated wire loads) or from the behavioural model fitted to block runs at the same corner, as marked. None comes from an extracted layout. The model and loop figures are from `signoff run signoff/lizendo.toml` in .ci/run; the oscillator and DTC figures come from the same run.

| row (limit) | tt | ss_hot | ff_cold | run, source |
|---|---|---|---|---|
| lowest frequency, lowest band (at most 4.0 GHz) | 1.92 GHz | 1.17 GHz | 3.14 GHz | bench vco, schematic |
| highest frequency, highest band (at least 6.4 GHz) | 10.04 GHz | 7.75 GHz | 12.80 GHz | bench vco, schematic |
| band overlap (at least 25 % of spacing) | 171 % | 135 % | 239 % | bench vco, schematic |
| DTC range (at least 275 ps, binding at ff_cold) | 586 ps | 1084 ps | 318 ps | bench dtc, schematic |
| closed-loop bandwidth over 25 channels (4 to 16 MHz) | 8.5 to 10.2 MHz | 8.7 to 10.2 MHz | 8.3 to 9.7 MHz | bench model, loop equations with the oscillator gain of every band |
| phase margin over 25 channels (at least 50°) | 61.2° | 57.2° | 63.0° | bench model, same |
| lock error at 5.1 GHz (at most 2 ps) | 10.8 ps (not met, see below) | not run | not run | bench loop, schematic |
| ten-cycle check, count and correction sign | 0 (not met) | not run | not run | bench loop, schematic |
| model against transistors on a 20 ps step (at most 20 %) | 19.2 % | not run | not run | bench loop, model and schematic |
| power of the analog blocks (at most 30 mW) | 1.16 mW | | | bench loop, schematic |
| Poincaré sweeps, cold start, spur, jitter | not built | not built | not built | |

The fractional error is cancelled by the DTC. In the model at 5.1 GHz with the LMS off and the ideal gain, the divider edge moves 1.25 ps peak to peak at the phase detector (tt), against 160.9 ps with the DTC code held at 0 (bench model, figures r1_nominal_gain_pp_ps and r1_code0_pp_ps). The transistor run at tt takes 770 s of CPU for 164 ns of loop time (4.7 s per simulated ns), inside the 30 minutes of a corner. Its step response is in doc/figures/lock_tt.png: the loop pulls the 20 ps error through zero, undershoots to −7 ps and returns to within about 1 ps of zero by the end of the run. The lock row judges the last 20 cycles against the final value of an exponential fitted with the model's slow time constant (150 ns), and that fit puts the final value at +8.3 ps, so the row is not met yet.

Rows not met yet, and every part not built yet, are listed in signoff/pending with their reasons.

## Running

Two commands on a fresh machine with the tools listed below:

| what | command |
|---|---|
| the main job: the closed loop on transistors at tt, with its block runs and the model | `make lock` |
| the tests | `python3 -m pytest -q tests` |

`make build` builds the OpenVAF model and the Verilator library that d_cosim loads. The whole check of the project is `bash .ci/run`, which installs the Python packages into build/venv, builds from source, runs the tests and `signoff run signoff/lizendo.toml`, and prints signoff/pending.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, OpenVAF, Verilator 5, Icarus Verilog, GNU make, a C++ compiler, Python 3.11 with the packages in requirements.txt, the ASAP7 kit under $PDK_ROOT, and `signoff`, the sign-off tool. `signoff run` prints a verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## Repository

| folder | holds |
|---|---|
| spice/ | one block a file, and lz_core |
| rtl/, tb/ | lz_ctrl and its benches |
| model/ | the Verilog-A phase model and the d_cosim wrapper |
| lizendo/ | measurements, loop equations, the model and the benches that signoff calls |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet notes, the design review, design failures, plots |
| tests/ | pytest |
