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

RESULTS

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
