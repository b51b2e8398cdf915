# Behavioural loop model

The model is an ngspice deck that runs the loop in the phase domain. One Verilog-A module, lz_phase, holds the oscillator with its band bank, the divided phase, the delay line, the phase detector, the pump and the clock of the sense flop. lz_ctrl runs in the deck unchanged through XSPICE d_cosim and Verilator. The filter is the lz_lf topology with ideal parts scaled by res_scale and cap_scale. A microsecond of loop time costs 4 to 7 CPU seconds (lock run and cold start at tt, on a shared machine).

## Building

`make model` builds `build/model/lz_phase.osdi` with OpenVAF and `build/model/lz_cosim.so` with `ngspice vlnggen` from model/lz_cosim.sv and rtl/lz_ctrl.sv. lizendo/model.py runs make itself before a run from the command line, in the folder named by LIZENDO_MODEL_BUILD when it is set. vlnggen orders the ports of the top module its own way, so lz_cosim carries the lz_ctrl signals in as few vectors as it can, and the deck takes the order of the output ports from the outputs.h that vlnggen writes.

| vector | bits, first listed is the msb |
|---|---|
| din[24:0] | clk, rst_n, addr[3:0], wdata[15:0], write, early, div |
| rdata[15:0] | register read data |
| dout[29:0] | state[2:0], enable, preset, band[5:0], modsel[2:0], dtc[8:0], icp[1:0], trim[4:0] |

The d_cosim shim tests output bit i with a 32-bit `1 << i`, so bits 31 and above of an output port read wrong, and no output port of lz_cosim is wider than 32 bits (doc/failures/model-cosim-wide-output.md). The deck takes the order of the two output ports from the outputs.h that vlnggen writes.

## lz_phase

The oscillator frequency is a cubic in vtune about v0, measured in the band band0 and scaled for every other band by the band bank. The divided phase is kept as a state relative to the reference, so its value stays small over long runs, and it advances at f/(8 + modsel) once the reference starts at tstart. div, refd and sclk are tanh-shaped copies of the divided phase, of the reference phase delayed by the delay line, and of that phase moved by the sense trim, and adc_bridge turns them into digital edges. Every step is bounded to half the time left to the next edge or pulse end, with a floor of dmin (10 fs), so the digital copies and the pump edges land within dmin of their exact times.

| port | direction | meaning |
|---|---|---|
| vtune | in | tuning voltage |
| m0, m1, m2 | in | retimed modsel, 0 or 1 V |
| d0 to d8 | in | DTC code, 0 or 1 V |
| b0 to b5 | in | band code, 0 or 1 V |
| t0 to t4 | in | sense trim code, 0 or 1 V |
| en | in | pump enable, 1 V when preset and the boot hold are both low |
| cp | out | pump current into vctrl |
| div, refd | out | divider output and delayed reference, 0 to vhigh |
| sclk | out | clock of the sense flop, 0 to vhigh |
| freq | out | oscillator frequency in GHz, as a voltage |

| parameter | meaning | default |
|---|---|---|
| f0, v0, k1, k2, k3 | f = f0 + k1 x + k2 x² + k3 x³ with x = vtune − v0, in band band0 | 5.1 GHz, 0.35 V, 0.6 GHz/V, 0, 0 |
| band0 | band of the cubic | 32 |
| bank_period, bank_step0 to bank_step5, bank_curve | period at v0 of band 0, period added by each bit, curvature | 9.5 GHz at band 0, binary steps to 2.0 GHz at band 63, 0 |
| fref, tstart | reference frequency and first reference edge | 500 MHz, 0 |
| phase0 | divided phase at tstart (sets the phase step) | 0 |
| div_delay | clock-to-div delay of the divider | 0 |
| dtc_offset, dtc_step | delay at code 0, and per code | 0, 0.8 ps |
| dtc_bow, dtc_skew | nonlinearity, bow·u(1−u) + skew·u(1−u)(2u−1) with u = code/511 | 0, 0 |
| dtc_seg0 to dtc_seg7 | offset of each coarse segment (code/64) | 0 |
| dtc_bit0 to dtc_bit5 | weight error of each fine bit | 0 |
| i_up, i_dn | pump currents | 100 µA |
| reset_up, reset_dn | up and dn pulse widths at zero error | 20 ps |
| pd_gain | growth of the leading pulse per unit of phase error | 1 |
| sense_offset | divider lead at which the sense flop decides at trim code 16 | 0 |
| trim_step | decision shift per trim code, the mean step of the circuit's trim (pump.trim_skews) | 0.5 ps |
| dmin, dmax | time step floor and ceiling | 10 fs, 50 ps |

### Band bank

The bank adds capacitance to the ring, so each bit adds to the period. The period at v0 is bank_period + s + bank_curve s², where s is the sum of the steps of the bits set, and every band runs at the cubic of band0 times the ratio of the bank periods of band0 and of the band in use. The tuning shape against vtune is therefore the same for every band, and band0 reproduces its measured cubic exactly. The steps pass through band 0 and the six single-bit bands at vmid, and the curve passes through band 63. A period linear in s misses band 63 by 14 % at tt once scaled to the cubic of band 18, because the bits slow the ring more when more of them are set.

The model bench checks the bank against the bands that find_band measured at vmid, which the fit does not use, and prints the worst error as band_model_error_pct. At tt, with band 18 in use, the check gave 3.4 % (band 31 high), 2.4 % at band 15, and 0.4 % and 0.7 % at bands 17 and 19, where the last step of the band search decides.

### Delay line

The delay is offset + step·code + bow·u(1−u) + skew·u(1−u)(2u−1) with u = code/511, plus the offset of the coarse segment that d6 to d8 select and the weight error of every fine bit (d0 to d5) that is set. The segment offset is interpolated between the eight corners of the three coarse bit voltages, so it is exact at logic levels and stays smooth while a bit moves. lz_dtc delays each fine node ahead of every coarse stage, so a fine bit weighs the same in every segment, while a coarse stage adds a delay that depends on the stages before it. One offset per segment and one error per fine bit therefore carry the transfer of a mismatched line. fit_segmented_delay_line fits all terms at once. The corrections are held to no mean and no slope over the codes in use, so offset and step stay those of the straight line and ideal_gain keeps its meaning.

lizendo/mismatch.py runs lz_dtc with a threshold offset drawn from a Gaussian of 10 mV sigma on every device, seeded (seeds 1 to 6), on the coarse time step of the dtc testbench, which costs a third of the fine one and moved the INL of seed 1 at tt by 0.06 ps. Each instance of lz_dtc_stage and lz_dtc_latch gets its own renamed copy, because an offset written into a shared subcircuit would repeat in every instance. A seed is one transient of the dtc testbench at the loop's timing, through the kit inverters, with the PFD as load. It runs code 0, every fine bit alone, and both sides of every segment boundary up to the code limit, which is 22 codes when the limit is 511. The fit has 16 free terms, so the six spare points check that the fine bits add up the same way in every segment, and the largest distance from a measured point is printed as misfit_ps. An odd event in any seed fails the run. The spur runs use the seed with the largest INL at the loop's timing, because the residue left after the LMS grows with the INL, and a model run for every seed on every channel would not fit the bench's time.

### Phase detector and sense flop

The phase detector is a tri-state detector written in terms of the time since each rising edge. An edge whose partner came less than half a reference period before it completes the pair, and both pulses end a reset delay after it. The leading pulse is stretched by (pd_gain − 1) times the error, because the width difference of lz_pfd grows about 1.2 ps for every picosecond of error. The pump therefore delivers exactly i_up·t_up − i_dn·t_dn, and a difference of reset pulses or currents moves the lock point as it does on transistors.

The sense flop is a d_dff that samples div on sclk. sclk is refd moved by (trim − 16)·trim_step − sense_offset, so early is high when div leads ref_d by more than sense_offset − (trim − 16)·trim_step, and a larger trim code makes early high more often, as it does in lz_pfd. from_benches sets sense_offset from the decision that core_transfer finds at code 16 and trim_step from the mean step of the skew per code that pump.trim_skews measures.

The divider retiming is a d_dff on each modsel bit clocked by the digital div. The new ratio reaches lz_phase 3.8 ps after the divider edge, which leads the next divider edge by about 0.3 ps in the cycle after every change of ratio. This is the residue left at nominal gain.

## Deck

lizendo/model.py writes the deck for a parameter set (ModelParameters) and a run (Run). A d_source file resets lz_ctrl, writes the registers on a 500 MHz boot clock and then holds the address at the gain register, so rdata carries G. rst_n starts high and falls at 0.5 ns, because Verilator runs the asynchronous reset on a falling edge only. The control register is written last, one reference period before the first reference edge at 40 ns. preset holds the three filter nodes at their start voltages through switches, and a hold from the same file keeps the pump off until 0.2 ns before the first edge.

A run that starts in acquire writes the divide, band, pump, start gain, code limit, start accumulator and, when given, trim registers, then the control register with start in acquire. The divided phase at the start is set so that the first divider edge leads ref_d by the phase step. The error is sampled from the digital edges at every ref_d rising edge (positive when div comes first) and is written to edges.vcd together with early. Doubling the step resolution (dmin 2 fs, dmax 10 ps, print step 10 ps) changes no sampled error by more than 0.015 ps.

Block benches feed the model through from_benches: the oscillator table of the band in use (cubic fit), the delay line transfer at the loop's timing (offset, step, bow, skew) and its code limit, the pump currents at the lock voltage, the detector gain, the charge at zero error and the sense decision from core_transfer (lz_pfd driven by lz_dtc and lz_mmd as in lz_core), and the divider delay. pd_gain is that gain over the mean pump current, and reset_up is set so that the model's charge at zero error equals the transistors'. The model bench adds the bank from measure_bank and fit_bank (eight vco runs at vmid). Without them, nominal(corner) gives the values in the table above, with the pump current scaled by 1/res_scale because the bias holds Icp·R2.

## Cold start

cold_start runs lz_ctrl through its whole sequence as a user starts it. The boot writes the divide register for the channel, pump code 0, the LMS step mu, the start gain, the code limit of the DTC table, and the control register with enable and lms_enable set and start_state 0. The filter is preset at vmid, and the run lasts 40 µs. Times count from the clock edge that writes enable. The cold start time is the later of the state reaching locked and G entering 2 % of the ideal gain from the DTC's fitted transfer for the rest of the run. The run fails if the state never reaches locked or leaves it again, and no cold start time is given where G ends outside 2 %.

## Spur

lizendo/spur.py measures the fractional spur of a locked tail from the divider edges and the divide ratio of each divider period (8 plus the retimed bits r2 r1 r0, which the deck records in edges.vcd). The VCO completes exactly the divide ratio in cycles between two divider edges, so its phase at an edge is the running sum of the ratios, and the phase error is that sum less the channel frequency times the time. The window is the last whole number of fractional periods (M reference periods each), at least 8 of them. The mean and the linear drift come from the mean of each fractional period, which the fractional pattern cannot move, and are removed from every sample. The DFT bins on multiples of fref/M up to fref/2 are the fractional spurs, and each stands at 20 log10(φ/2) dBc for a peak deviation φ. The largest bin off those multiples is printed beside them as other_dbc. A record that is missing, empty, out of order, off the raster or shorter than the window fails.

model_spur runs a cold start with the LMS on and takes the tail from its last part, which must lie wholly in locked.

The model divider takes a new ratio 3.8 ps after its edge, so it does not count exactly the ratio in VCO cycles. The ratio pattern therefore moves the divider edges by about 0.3 ps at every change of ratio, and the measurement reads that as VCO phase. At 6.3 GHz this floor is −48.8 dBc at 200 MHz, which a calculation from the recorded ratios with the 3.8 ps lag reproduces within 0.7 dB. The DTC nonlinearity reaches the VCO only through the loop's response at 100 MHz and above, and seed 2 of tt added about −66 dBc at 100 MHz.

## Results

Run `python3 -m lizendo.model lock`, `r1`, `filter` or `coldstart` (option `--corner`). The figures below come from the model at tt with nominal block parameters (pump 50 µA, pd_gain 1, 1.8 GHz/V) and the filter of lizendo.loopgain.nominal_filter, 5.1 GHz (N = 10, K/M = 1/5). The lock and r1 runs have the LMS off and the ideal gain. The loop bench fits the same model to block runs instead, and its figures are in the README.

| run | figure | value |
|---|---|---|
| lock, 20 ps step | vctrl, n2, vtune at 840 ns | 0.34999, 0.34999, 0.34999 V |
| lock, 20 ps step | settling to 2 ps (error averaged over M cycles) | 172 ns |
| lock, 20 ps step | slow time constant fitted to the tail from 150 ns | 142 ns |
| loop equations | slowest closed-loop pole | 139 ns |
| r1, nominal gain | PFD error after settling, peak to peak | 0.34 ps |
| r1, code held at 0 | PFD error pattern | 0, 38.5, 78.1, 117.9, 157.3 ps |

The cold starts below ran 40 µs each with mu 2 and the nominal bank, in which band 32 holds 5.1 GHz at vmid, and read G with rdata on a port of its own. Each cost 159 to 192 CPU seconds, 4.0 to 4.8 a microsecond.

| start gain | bias | band | acquire | trim | calibrate | locked at | trim code | G against the ideal gain |
|---|---|---|---|---|---|---|---|---|
| ideal | 1.024 µs | 4.224 µs | 2.560 µs | 3.200 µs | 4.096 µs | 15.10 µs | 15 | +0.05 % |
| 0.9 times ideal | 1.024 µs | 4.224 µs | 2.560 µs | 3.200 µs | 8.192 µs | 19.20 µs | 17 | −0.15 % |
| 1.1 times ideal | 1.024 µs | 4.224 µs | 2.560 µs | 3.200 µs | 8.192 µs | 19.20 µs | 16 | +0.15 % |

The model bench at tt, fitted to block runs and started from the ideal gain, found band 18 and trim code 16 and reached locked at 15.10 µs, with the same time in each state as the first row, G 0.14 % below the ideal gain, and 200 CPU seconds for the 40 µs run (also with rdata on a port of its own).

| filter | value | loop at the nominal point (N = 10.2) | value |
|---|---|---|---|
| c1 | 1.55 pF | crossover | 5.01 MHz |
| r2 | 3.75 kΩ | phase margin with 1 ns delay | 63.0° |
| c2 | 47 pF | closed-loop bandwidth | 8.0 MHz |
| r3 | 3.7 kΩ | peaking | 1.2 dB |
| c3 | 0.39 pF | | |

### DTC mismatch runs

Six seeds at each corner ran on the schematic with the coarse time step, and the code limit came from the dtc bench of the last signoff run (511 at tt and ff_cold, 212 at ss_hot). Every seed ran without an odd event. INL is taken over the measured codes from the line through code 0 and the limit, and misfit is the largest distance of the fitted delay line from a measured point. The CPU time is the mean over the six seeds, with two seeds running at a time.

| corner | INL of seeds 1 to 6 | worst seed | largest misfit | CPU per seed |
|---|---|---|---|---|
| tt | 3.20, 9.18, 7.75, 6.16, 5.56, 7.60 ps | 2 | 0.11 ps | 199 s |
| ss_hot | 8.09, 15.20, 15.37, 8.23, 13.81, 13.83 ps | 3 | 0.09 ps | 120 s |
| ff_cold | 1.63, 4.52, 3.35, 3.83, 2.45, 3.64 ps | 2 | 0.18 ps | 201 s |

Seed 1 at tt on the fine time step gave an INL of 3.14 ps for 678 CPU seconds (doc/failures/dtc-mismatch-inl.md).

### Spur at 6.3 GHz

Both runs are cold starts at 6.3 GHz (N = 12, K/M = 3/5) at tt with nominal block parameters and the LMS on, 30 µs long. The tail is the last 8 µs (800 fractional periods), and both runs were locked from 18.30 µs on. In the tail of the seed run G moved between 27.03 and 27.04 on every LMS step without changing a code, so the pattern repeats exactly and nothing stands off the harmonics.

| delay line | spur | at 100 MHz | at 200 MHz | off the harmonics |
|---|---|---|---|---|
| seed 2 of tt, fitted | −48.8 dBc | −60.0 dBc | −48.8 dBc | below −200 dBc |
| straight line, same offset and step | −48.8 dBc | −56.7 dBc | −48.8 dBc | below −200 dBc |
