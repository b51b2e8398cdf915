# Behavioural loop model

The model is an ngspice deck that runs the loop in the phase domain. One Verilog-A module, lz_phase, holds the oscillator, the divided phase, the delay line, the phase detector and the pump. lz_ctrl runs in the deck unchanged through XSPICE d_cosim and Verilator. The filter is the lz_lf topology with ideal parts scaled by res_scale and cap_scale. A microsecond of loop time costs about 5 CPU seconds (lock run, tt).

## Building

`make model` builds `build/model/lz_phase.osdi` with OpenVAF and `build/model/lz_cosim.so` with `ngspice vlnggen` from model/lz_cosim.sv and rtl/lz_ctrl.sv. lizendo/model.py runs make itself before a run from the command line. vlnggen orders the ports of the top module its own way, so lz_cosim carries every lz_ctrl signal in one input vector and one output vector, and rdata is left open.

| vector | bits, first listed is the msb |
|---|---|
| din[24:0] | clk, rst_n, addr[3:0], wdata[15:0], write, early, div |
| dout[21:0] | enable, preset, band[5:0], modsel[2:0], dtc[8:0], icp[1:0] |

## lz_phase

The oscillator frequency is a cubic in vtune about v0. The divided phase is kept as a state relative to the reference, so its value stays small over long runs, and it advances at f/(8 + modsel) once the reference starts at tstart. div and refd are tanh-shaped copies of the divided phase and of the reference phase delayed by the delay line, and adc_bridge turns them into digital edges. Every step is bounded to half the time left to the next edge or pulse end, with a floor of dmin (10 fs), so the digital copies and the pump edges land within dmin of their exact times.

| port | direction | meaning |
|---|---|---|
| vtune | in | tuning voltage |
| m0, m1, m2 | in | retimed modsel, 0 or 1 V |
| d0 to d8 | in | DTC code, 0 or 1 V |
| en | in | pump enable, 1 V when preset and the boot hold are both low |
| cp | out | pump current into vctrl |
| div, refd | out | divider output and delayed reference, 0 to vhigh |
| freq | out | oscillator frequency in GHz, as a voltage |

| parameter | meaning | default |
|---|---|---|
| f0, v0, k1, k2, k3 | f = f0 + k1 x + k2 x² + k3 x³ with x = vtune − v0 | 5.1 GHz, 0.35 V, 0.6 GHz/V, 0, 0 |
| fref, tstart | reference frequency and first reference edge | 500 MHz, 0 |
| phase0 | divided phase at tstart (sets the phase step) | 0 |
| div_delay | clock-to-div delay of the divider | 0 |
| dtc_offset, dtc_step | delay at code 0, and per code | 0, 0.8 ps |
| dtc_bow, dtc_skew | nonlinearity, bow·u(1−u) + skew·u(1−u)(2u−1) with u = code/511 | 0, 0 |
| i_up, i_dn | pump currents | 100 µA |
| reset_up, reset_dn | up and dn pulse widths at zero error | 20 ps |
| pd_gain | growth of the leading pulse per unit of phase error | 1 |
| dmin, dmax | time step floor and ceiling | 10 fs, 50 ps |

The phase detector is a tri-state detector written in terms of the time since each rising edge. An edge whose partner came less than half a reference period before it completes the pair, and both pulses end a reset delay after it. The leading pulse is stretched by (pd_gain − 1) times the error, because the width difference of lz_pfd grows about 1.2 ps for every picosecond of error. The pump therefore delivers exactly i_up·t_up − i_dn·t_dn, and a difference of reset pulses or currents moves the lock point as it does on transistors.

The divider retiming is a d_dff on each modsel bit clocked by the digital div. The new ratio reaches lz_phase 3.8 ps after the divider edge, which leads the next divider edge by about 0.3 ps in the cycle after every change of ratio. This is the residue left at nominal gain.

## Deck

lizendo/model.py writes the deck for a parameter set (ModelParameters) and a run (Run). A d_source file resets lz_ctrl and writes the divide, band, pump, initial gain, code limit and start accumulator registers on a 500 MHz boot clock. The control register is written last with start in acquire, one reference period before the first reference edge at 40 ns. preset holds the three filter nodes at their start voltages through switches until the start is written, and a hold from the same file keeps the pump off until 0.2 ns before the first edge. The divided phase at the start is set so that the first divider edge leads ref_d by the phase step.

The error is sampled from the digital edges at every ref_d rising edge (positive when div comes first) and is written to edges.vcd together with early. Doubling the step resolution (dmin 2 fs, dmax 10 ps, print step 10 ps) changes no sampled error by more than 0.015 ps.

Block benches feed the model through from_benches: the oscillator table of the band in use (cubic fit), the delay line transfer at the loop's timing (offset, step, bow, skew) and its code limit, the pump currents at the lock voltage, the detector gain and the charge at zero error from core_transfer (lz_pfd driven by lz_dtc and lz_mmd as in lz_core), and the divider delay. pd_gain is that gain over the mean pump current, and reset_up is set so that the model's charge at zero error equals the transistors'. Without them, nominal(corner) gives the values in the table above, with the pump current scaled by 1/res_scale because the bias holds Icp·R2.

## Results

Run `python3 -m lizendo.model lock`, `r1` or `filter` (option `--corner`). The figures below come from the model at tt with nominal block parameters (pump 50 µA, pd_gain 1, 1.8 GHz/V) and the filter of lizendo.loopgain.nominal_filter, 5.1 GHz (N = 10, K/M = 1/5), LMS off and ideal gain. The loop bench fits the same model to block runs instead, and its figures are in the README.

| run | figure | value |
|---|---|---|
| lock, 20 ps step | vctrl, n2, vtune at 840 ns | 0.34999, 0.34999, 0.34999 V |
| lock, 20 ps step | settling to 2 ps (error averaged over M cycles) | 172 ns |
| lock, 20 ps step | slow time constant fitted to the tail from 150 ns | 142 ns |
| loop equations | slowest closed-loop pole | 139 ns |
| r1, nominal gain | PFD error after settling, peak to peak | 0.34 ps |
| r1, code held at 0 | PFD error pattern | 0, 38.5, 78.1, 117.9, 157.3 ps |

| filter | value | loop at the nominal point (N = 10.2) | value |
|---|---|---|---|
| c1 | 1.55 pF | crossover | 5.01 MHz |
| r2 | 3.75 kΩ | phase margin with 1 ns delay | 63.0° |
| c2 | 47 pF | closed-loop bandwidth | 8.0 MHz |
| r3 | 3.7 kΩ | peaking | 1.2 dB |
| c3 | 0.39 pF | | |
