# Behavioural loop model

The model is an ngspice deck that runs the loop in the phase domain. One Verilog-A module, lz_phase, holds the oscillator with its band table, the divided phase, the delay line, the phase detector, the pump and the clock of the sense flop. lz_ctrl runs in the deck unchanged through XSPICE d_cosim and Verilator. The filter is the lz_lf topology with ideal parts scaled by res_scale and cap_scale. A microsecond of loop time costs about 1.5 CPU seconds in a cold start at tt, at about 93 time points a reference cycle (doc/failures/model-step-count.md), while the cold starts of the model bench at ff_cold took 3.0 to 3.4 CPU seconds a microsecond with the former analog reference on a loaded machine.

## Building

`make model` builds `build/model/lz_phase.osdi` with OpenVAF and `build/model/lz_cosim.so` with `ngspice vlnggen` from model/lz_cosim.sv and rtl/lz_ctrl.sv. lizendo/model.py runs make itself before a run from the command line, in the folder named by LIZENDO_MODEL_BUILD when it is set. vlnggen orders the ports of the top module its own way, so lz_cosim carries the lz_ctrl signals in as few vectors as it can, and the deck takes the order of the output ports from the outputs.h that vlnggen writes.

| vector | bits, first listed is the msb |
|---|---|
| din[24:0] | clk, rst_n, addr[3:0], wdata[15:0], write, early, div |
| rdata[15:0] | register read data |
| dout[30:0] | track, state[2:0], enable, preset, band[5:0], modsel[2:0], dtc[8:0], icp[1:0], trim[4:0] |

The d_cosim shim tests output bit i with a 32-bit `1 << i`, so bits 31 and above of an output port read wrong, and no output port of lz_cosim is wider than 32 bits (doc/failures/model-cosim-wide-output.md). The deck takes the order of the two output ports from the outputs.h that vlnggen writes.

## lz_phase

The oscillator frequency is a cubic in vtune about v0, measured in the band band0, and every other band follows the band table. The divided phase is kept as a state relative to the reference, so its value stays small over long runs, and it advances at f/(8 + modsel) once the reference starts at tstart. div, refd and sclk are tanh-shaped copies of the divided phase, of the reference phase delayed by the delay line, and of that phase moved by the sense trim, and adc_bridge turns them into digital edges. A step lands dmin (50 fs) after tstart, after the next edge of div, refd or sclk, after the next corner of a pump pulse while the pump is enabled, and on each whole picosecond from 2 to 5 ps after a div edge, where the retimed modsel changes the ratio. When the target after it is close, the step halves the gap instead, because ngspice rejects a step whose bound at its end is below 0.9 of the step. Between targets the step grows to dmax (200 ps), which the deck's transient step (model.STEP_CEILING) must equal.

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
| vslow | in | slow tuning input from lz_track |
| tdrift | in | temperature drift, −1 at −40 °C, 0 at 25 °C, 1 at 125 °C |
| sdrift | in | supply drift, −1 at 5 % low, 1 at 5 % high |

| parameter | meaning | default |
|---|---|---|
| f0, v0, k1, k2, k3 | f = f0 + k1 x + k2 x² + k3 x³ with x = vtune − v0, in band band0 | 5.1 GHz, 0.35 V, 0.6 GHz/V, 0, 0 |
| band0 | band of the cubic | 32 |
| window_low, window_high | ends of the control window, where the table is measured | 0.2 V, 0.5 V |
| f_low0 to f_low63, f_high0 to f_high63 | frequency of each band at window_low and window_high | the cubic's ends scaled by 0.981 a code from band 32 |
| fref, tstart | reference frequency and first reference edge | 500 MHz, 0 |
| phase0 | divided phase at tstart (sets the phase step) | 0 |
| div_delay | clock-to-div delay of the divider | 0 |
| dtc_offset, dtc_step | delay at code 0, and per code | 0, 0.8 ps |
| dtc_bow, dtc_skew | nonlinearity, bow·u(1−u) + skew·u(1−u)(2u−1) with u = code/511 | 0, 0 |
| dtc_seg0 to dtc_seg7 | offset of each coarse segment (code/64) | 0 |
| dtc_bit0 to dtc_bit5 | weight error of each fine bit | 0 |
| det_v0, det_v1, det_v2 | vtunes of the three detector points (bottom, middle and top of the control window) | 0.2, 0.35, 0.5 V |
| i_up0 to i_up2, i_dn0 to i_dn2 | pump currents at each detector point | 100 µA |
| reset_up0 to reset_up2, reset_dn0 to reset_dn2 | up and dn pulse widths at zero error | 20 ps |
| pd_gain0 to pd_gain2 | growth of the leading pulse per unit of phase error | 1 |
| sense_offset0 to sense_offset2 | divider lead at which the sense flop decides at trim code 16 | 0 |
| trim_step | decision shift per trim code, the mean step of the circuit's trim (pump.trim_skews) | 0.5 ps |
| dmin, dmax | time step floor and landing offset after an edge, and ceiling | 50 fs, 200 ps |
| pump_ramp | rise and fall time of every pump pulse edge | 1 ps |
| slow_mid, slow_half | middle of the slow input and half its range | 0.35 V, 0.25 V |
| fs_nom0 to fs_nom2 | lock band at vmid with vslow at slow_mid − slow_half, slow_mid and slow_mid + slow_half | 0 (no slow input) |
| fs_cold, fs_hot, fs_low, fs_high (0 to 2 each) | the same at −40 °C, 125 °C and the supply 5 % low and high | 0 |

### Band table

The model holds every band as its frequency at the two ends of the control window, f_low and f_high, taken from the vco sweep of all 64 bands at the corner. Between the two ends a band follows the shape of the cubic, so that it covers the same share of its own span at a given vtune as band0 covers of the cubic's span:

f = f_low + (f_high − f_low)·(F(vtune) − F(window_low))/(F(window_high) − F(window_low))

where F is the cubic. band0 runs on the cubic itself, which from_benches fits to seven points of that band. lz_phase decodes the band code from the six band inputs at 0.5 V and selects the pair of its table with a case statement, because OpenVAF takes no array parameters. model.py writes the 128 values on the model line.

The model bench measures the table with vco.band_table (one transient a window end), and the lock band is the one whose window centre lies nearest 5.1 GHz. The loop bench finds the same band by bisection on the band code (loop.find_band). The model bench prints band_model_error_pct, the worst error against the inner points of the tuning curves of the covering bands other than band0. The table form was checked against the vco sweep and the vmid runs of a signoff run at tt, with band 18 in use. It was within 0.01 % at bands 15, 17, 19, 23 and 31, where the bank of binary steps with a curvature term, which the table replaces, was up to 3.4 % off (doc/failures/model-bank-linear.md).

### Slow input and drift

The slow input and the drift move every band by the same frequency, the quadratic through the three points of a set less fs_nom1. tdrift moves linearly from the nominal set to the cold set as it falls to −1 and to the hot set as it rises to 1, and sdrift does the same between the supply sets, so the two effects add. The runs at −40 °C and 0.735 V and at 125 °C and 0.665 V lie within 0.4 % of that sum at tt. vslow is held at the ends of the measured range. The sets come from vco.drift_runs at the corner's process with vtune at vdd/2 (vmid), and the supply sets are taken at the same share of their own range (0.1 V to vdd − 0.1 V). The ring's own tuning gain is kept at its nominal shape under drift, and vmid does not move with the supply in the model. Without the sets the model runs as before. The integrator of lz_track is not in lz_phase. lizendo/drift.py adds a current source and a capacitor on vslow to the deck, which integrate while track_dig is high and hold while it is low, and a switch that returns vslow to vmid while lz_ctrl's enable output is low, as lz_track does. preset leaves vslow alone, so a hop keeps it. drift.py also describes the runs, and doc/drift.md gives the results.

### Delay line

The delay is offset + step·code + bow·u(1−u) + skew·u(1−u)(2u−1) with u = code/511, plus the offset of the coarse segment that d6 to d8 select and the weight error of every fine bit (d0 to d5) that is set. The segment offset is interpolated between the eight corners of the three coarse bit voltages, so it is exact at logic levels and stays smooth while a bit moves. lz_dtc delays each fine node ahead of every coarse stage, so a fine bit weighs the same in every segment, while a coarse stage adds a delay that depends on the stages before it. One offset per segment and one error per fine bit therefore carry the transfer of a mismatched line. fit_segmented_delay_line fits all terms at once. The corrections are held to no mean and no slope over the codes in use, so offset and step stay those of the straight line and ideal_gain keeps its meaning.

lizendo/mismatch.py runs lz_dtc with a threshold offset drawn from a Gaussian of 10 mV sigma on every device, seeded (seeds 1 to 4 in the model bench, mismatch.DTC_SEEDS; the table below ran six by hand), on the coarse time step of the dtc testbench, which costs a third of the fine one and moved the INL of seed 1 at tt by 0.06 ps. Each instance of lz_dtc_stage and lz_dtc_latch gets its own renamed copy, because an offset written into a shared subcircuit would repeat in every instance. A seed is one transient of the dtc testbench at the loop's timing, through the kit inverters, with the PFD as load. It runs code 0, every fine bit alone, and both sides of every segment boundary up to the code limit, which is 22 codes when the limit is 511. The fit has 16 free terms, so the six spare points check that the fine bits add up the same way in every segment, and the largest distance from a measured point is printed as misfit_ps. An odd event in any seed fails the run. The spur runs use the seed with the largest INL at the loop's timing, because the residue left after the LMS grows with the INL, and a model run for every seed on every channel would not fit the bench's time.

### Phase detector and sense flop

The phase detector is a tri-state detector written in terms of the time since each rising edge. An edge whose partner came less than half a reference period before it completes the pair, and both pulses end a reset delay after it. The leading pulse is stretched by (pd_gain − 1) times the error, because the width difference of lz_pfd grows about 1.2 ps for every picosecond of error. Every pulse edge ramps linearly over pump_ramp after its time, so the pump current is continuous and a step that lands on each corner integrates it exactly. The pump therefore delivers exactly i_up·t_up − i_dn·t_dn, 0.5 ps later than a square pulse, and a difference of reset pulses or currents moves the lock point as it does on transistors.

The sense flop is a d_dff that samples div on sclk. sclk is refd moved by (trim − 16)·trim_step − sense_offset, so early is high when div leads ref_d by more than sense_offset − (trim − 16)·trim_step, and a larger trim code makes early high more often, as it does in lz_pfd. from_benches sets sense_offset from the decision that core_transfer finds at code 16 and trim_step from the mean step of the skew per code that pump.trim_skews measures.

The pump's balance and the sense decision move with vctrl, so the detector's fields (pump currents, reset widths, pd_gain and sense_offset) are given at the bottom, middle and top of the control window. lz_phase takes each as the quadratic through its three points at V(vtune), held at the end values outside the window, and ModelParameters.detector_at evaluates the same expression for the loop equations. A cold start at 4.0 or 6.3 GHz and every channel of a Poincaré sweep therefore see the detector of their own lock voltage in one model run. ModelParameters keeps the three points in detector (model.Detector, made by with_detector), and its scalar fields then hold the middle point. Without a window the scalar fields hold everywhere.

The divider retiming is a d_dff on each modsel bit clocked by the digital div. The new ratio reaches lz_phase 3.8 ps after the divider edge, which leads the next divider edge by about 0.3 ps in the cycle after every change of ratio. This is the residue left at nominal gain.

## Deck

lizendo/model.py writes the deck for a parameter set (ModelParameters) and a run (Run). lz_ctrl is clocked by a digital reference from a d_source file (reference.txt), with every edge 0.5 ps after the ideal one, because an analog pulse source would put four breakpoints into every cycle. A second d_source file resets lz_ctrl, writes the registers on a 500 MHz boot clock and then holds the address at the gain register, so rdata carries G. rst_n starts high and falls at 0.5 ns, because Verilator runs the asynchronous reset on a falling edge only. The control register is written last, one reference period before the first reference edge at 40 ns. preset holds the three filter nodes at their start voltages through switches, and a hold from the same file keeps the pump off until 0.2 ns before the first edge.

Writes while the loop runs (Run.writes, by reference cycle) are clocked by the reference alone. The boot clock stays low after the first reference edge, and each write holds its address, data and write strobe from the falling reference edge before the rising edge that takes it to the falling edge after it. The address then returns to the one the run reads (Run.read_address).


A run that starts in acquire writes the divide, band, pump, start gain, code limit, start accumulator and, when given, trim registers, then the control register with start in acquire. The divided phase at the start is set so that the first divider edge leads ref_d by the phase step. The error is sampled from the digital edges at every ref_d rising edge (positive when div comes first) and is written to edges.vcd together with early and the retimed ratio bits r2, r1 and r0. A finer step (dmin 2 fs, dmax 10 ps, print step 10 ps) changed no sampled error of the tt lock run by more than 0.021 ps with the earlier dmin of 10 fs and dmax of 50 ps. The present dmin of 50 fs and dmax of 200 ps move the sampled errors of a 400 ns lock run by at most 0.07 ps against those, with 111 instead of 155 time points a reference cycle. The digital reference brought a locked cycle from 112 to 89 points and moved no sampled error of the lock run by more than the 50 fs landing of each edge (doc/failures/model-step-count.md).

Block benches feed the model through from_benches: the oscillator table of the band in use (cubic fit), the delay line transfer at the loop's timing (offset, step, bow, skew) and its code limit, the pump currents, the detector gain, the charge at zero error and the sense decision from core_transfer (lz_pfd driven by lz_dtc and lz_mmd as in lz_core) at the bottom, middle and top of the control window, and the divider delay. pd_gain is that gain over the mean pump current, and reset_up is set so that the model's charge at zero error equals the transistors'. The loop bench, which needs the detector only to start its transistor deck and to compare the model with it, measures it at the lock voltage alone and without the sense steps. The model bench adds the band table from measure_band_table and band_table. Without them, nominal(corner) gives the values in the table above, with the pump current scaled by 1/res_scale because the bias holds Icp·R2.

## Cold start

cold_start runs lz_ctrl through its whole sequence as a user starts it. The boot writes the divide register for the channel, pump code 0, the LMS step mu, the start gain, the code limit of the DTC table, and the control register with enable and lms_enable set and start_state 0. The filter is preset at vmid. Times count from the clock edge that writes enable. The cold start time is the later of the state reaching locked and G entering 2 % of the gain that fits the delay line at the channel for the rest of the run. That gain (fitted_gain) is the one whose codes, with lz_ctrl's rounding and code limit, give the fractional delays with the least squared error on the fitted transfer, which on a straight line is the line's own ideal gain. With a mismatch seed's segment offsets it follows the slope of the codes the channel uses (doc/failures/model-dtc-residue.md). The run fails if the state never reaches locked or leaves it again, and no cold start time is given where G ends outside 2 %. The model bench runs the cold starts at 5.1 and 6.3 GHz on their own and takes the one at 4.0 GHz from the first channel of the upward sweep, which boots the same circuit in the same way and reads G until its first divide write (Poincaré sweeps).

A run lasts as long as lz_ctrl's sequence needs, counted from its localparams: bias (512 cycles), a band search of five counts of 128 and two of 512 cycles with 64 cycles of settling each, four lock windows of 256 cycles in acquire and a trim of five bits (64 and 256 cycles a bit), 5,248 cycles in all. An integer channel adds two lock windows and 500 cycles in locked (12.52 µs). A fractional channel adds up to three calibration windows of 2,048 cycles and the second trim, then TABLE_CYCLES (2,048, twice the longest settling of the code table in the logic bench) for the code table and RESIDUE_CYCLES (500) over which the residue is read (31.08 µs).

On a fractional channel the error at the phase detector is read from the edges of two spans: the 500 cycles before calibrate last ends, with the codes that G gives, and the last 500 cycles of the run, 2,048 or more cycles after locked, with the code table settled. Each span gives the peak to peak over the fractional period of the error averaged at each accumulator value (lock.residue_peak_to_peak). A run that locked too late for the table's span gives no residue, and the row fails for want of a figure.

## Loop equations

The bandwidth and margin rows come from the loop equations in Python (lizendo.loopgain.Loop), not from model runs. For each of the 25 channels the lowest and the highest band that covers it at the window ends of the band table are taken. Each of those bands gets a least-squares cubic through its tuning curve of five vtunes in equal steps across the control window, from one transient a band (vco.tuning_curves, lizendo.loop.band_gain), whose slope is the local tuning gain anywhere in the window. The loop gain at a vtune is that slope times the detector gain that ModelParameters.detector_at interpolates at the same vtune, and its lowest and highest values over the window (601 vtunes) are where the loop is evaluated, because the ring's gain peaks inside the window rather than at its ends. Each loop has the filter at the corner, the channel's divide ratio and half a reference period of sampling delay. The bandwidth rises with the loop gain, and the margin falls from its peak on either side of it, so the two extremes of each band hold the lowest and highest bandwidth and the lowest margin.

| figure | meaning |
|---|---|
| bw_min_mhz, bw_max_mhz, pm_min_deg | lowest and highest closed-loop bandwidth, lowest phase margin |
| bw_min_band, _channel_ghz, _vtune_v, _kvco_ghz_per_v | band, channel, vtune and oscillator gain of the lowest bandwidth (likewise for bw_max and pm_min) |
| ends_bw_min_mhz and the other ends_ figures | the same loops at the two window ends alone with the detector of the 5.1 GHz lock voltage, as the rows once took them |
| band_model_error_pct | worst error of the band model at the inner tuning points of the covering bands other than the lock band |

`python3 -m lizendo.loop equations --corner NAME` runs the blocks and the loop equations of the model bench alone at one corner, in build/local/equations/NAME. With `--no-sense` the detector runs leave out the sense steps and the trim, which the loop figures do not use.

## Poincaré sweeps

The model bench sweeps the 25 channels of the 100 MHz raster in one run upward from a cold start at 4.0 GHz and in one run downward from a cold start at 6.4 GHz, on two workers (lizendo/poincare.py). Both runs take the seeded circuit of the cold starts, with the delay line of the DTC seed with the largest INL and the detector of the worst detector seed (loop.seeded_circuit), the start gain 10 % below the ideal gain and the LMS on. The first channel runs as long as cold_start runs it (6,260 cycles on an integer channel, 15,540 on a fractional one), and lz_ctrl then gets a divide write after DWELL_CYCLES (9,216) reference cycles on a fractional channel and INTEGER_DWELL_CYCLES (4,096) on an integer one, which it takes through its own channel hop. The first fractional channel after an integer cold start gets a calibration window (2,048 cycles) more, because G has not been calibrated before it. The address is held at the status register, so rdata carries locked, loss_of_lock, cal_done, cal_fail and lock_fail. The upward run reads G instead until its first write, so its first channel is the cold start at 4.0 GHz, and the model bench reads that channel's cold start figures with read_cold_start as if the run had ended one cycle before the write, instead of running it apart. doc/sweeps.md gives the choice of the dwell and the figures of each run.

A channel locks when the state reaches locked after its divide write and holds it until the next write, lock_fail and a new loss_of_lock stay clear, and at least 250 cycles remain. Over the last 250 cycles of the dwell the error is sampled once per reference period and averaged over each fractional period, and every average must lie within 2 ps of the mean of the last four fractional periods. The status word is not read in the cycle of a write, where rdata shows the divide register (doc/failures/model-sweep-status-read.md). The first channel of the upward run has no status word and is judged on its states, which show lock_fail as hold and a loss of lock as a return to band. A channel counts as calibrated when it locked on a fractional ratio and its status ends with cal_done and without cal_fail. A channel that fails is printed with its reasons, and a run that stops leaves out poincare_channels, poincare_gap_mhz and the spur.

| figure | meaning |
|---|---|
| poincare_channels | channels judged in each direction, the smaller of the two |
| poincare_gap_mhz | widest interval of the swept span without lock in both directions, each channel standing for the frequencies nearer to it than to any other channel swept |
| poincare_dwell_cycles, poincare_integer_dwell_cycles | reference cycles of a fractional and of an integer channel after the first |
| poincare_forward_failed, poincare_backward_failed | channels that failed in that direction |
| poincare_forward_first_locked_us, poincare_backward_first_locked_us | time to locked of the cold start that opens the run |
| poincare_forward_locked_max_us, poincare_backward_locked_max_us | longest time from a divide write to locked |
| poincare_forward_held_min_cycles, poincare_backward_held_min_cycles | fewest cycles in locked before the next write, over the hops |
| poincare_forward_settle_max_ps, poincare_backward_settle_max_ps | largest distance of an averaged error in the recorded cycles from its final value |
| poincare_forward_calibrated, poincare_forward_cal_fail (and backward) | channels counted as calibrated, and channels that ended with cal_fail (printed, not judged) |
| poincare_forward_cpu_s, poincare_forward_cpu_s_per_us (and backward) | CPU seconds of each run, and per microsecond of model time |

The divider edges and the divide ratio of every divider period in the last 250 cycles of each channel go to poincare.npz in the run folder, for the spur. The map plots the error of reference period n + 1 against period n for every cycle with the loop closed (acquire, trim, calibrate, locked). `make poincare-figure` draws it from the model bench's run folder (build/local/model/tt/poincare unless POINCARE_RUN is given) into doc/figures/poincare_tt.png.

`make poincare CORNER=name` runs bench sweep, the same blocks, seeded circuit and sweeps with 16,384 cycles a fractional channel (LONG_DWELL_CYCLES) and 4,096 an integer one. By hand, `python3 -m lizendo.poincare run --table vco_bands.txt --workdir folder` sweeps with nominal blocks, the ideal start gain and the band table of a vco bench run (options `--first`, `--last`, `--dwell`, `--workers`, `--corner`).

## Spur

lizendo/spur.py measures the fractional spur of a locked tail from the divider edges and the divide ratio of each divider period (8 plus the retimed bits r2 r1 r0, which the deck records in edges.vcd). The VCO completes exactly the divide ratio in cycles between two divider edges, so its phase at an edge is the running sum of the ratios, and the phase error is that sum less the channel frequency times the time. The window is the last whole number of fractional periods (M reference periods each), at least 8 of them. The mean and the linear drift come from the mean of each fractional period, which the fractional pattern cannot move, and are removed from every sample. The DFT bins on multiples of fref/M up to fref/2 are the fractional spurs, and each stands at 20 log10(φ/2) dBc for a peak deviation φ. The largest bin off those multiples is printed beside them as other_dbc. A record that is missing, empty, out of order, off the raster or shorter than the window fails.

spur_dbc is the worst fractional spur over the recorded tails of the calibrated channels of both sweeps, so it carries the worst DTC seed's delay line at the corner. spur_channel_ghz and spur_offset_mhz locate it, spur_channels counts the tails measured (40 when all 20 fractional channels calibrate in both directions), and spur_channels_uncalibrated counts the fractional channels left out. The integer channels have no fractional pattern and are not counted. model_spur runs a single cold start with the LMS on and takes the tail from its last part, which must lie wholly in locked.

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

The cold starts below ran 40 µs each with mu 2 and the nominal bank of the time, in which band 32 holds 5.1 GHz at vmid, and read G with rdata on a port of its own. Each cost 159 to 192 CPU seconds, 4.0 to 4.8 a microsecond.

| start gain | bias | band | acquire | trim | calibrate | locked at | trim code | G against the ideal gain |
|---|---|---|---|---|---|---|---|---|
| ideal | 1.024 µs | 4.224 µs | 2.560 µs | 3.200 µs | 4.096 µs | 15.10 µs | 15 | +0.05 % |
| 0.9 times ideal | 1.024 µs | 4.224 µs | 2.560 µs | 3.200 µs | 8.192 µs | 19.20 µs | 17 | −0.15 % |
| 1.1 times ideal | 1.024 µs | 4.224 µs | 2.560 µs | 3.200 µs | 8.192 µs | 19.20 µs | 16 | +0.15 % |

The model bench at tt, fitted to block runs and started from the ideal gain, found band 18 and trim code 16 and reached locked at 15.10 µs, with the same time in each state as the first row, G 0.14 % below the ideal gain, and 200 CPU seconds for the 40 µs run (also with rdata on a port of its own).

The filter below is lz_lf's, solved for a 6 MHz crossover at the tt lock band's 2.09 GHz/V and a detector gain of 1.22 times the 50 µA pump current. The loop figures are those of model.nominal at tt (`python3 -m lizendo.model filter --corner tt`, loop equations).

| filter | value | loop at the nominal point (N = 10.2) | value |
|---|---|---|---|
| c1 | 1.55 pF | crossover | 5.88 MHz |
| r2 | 3.1 kΩ | phase margin with 1 ns delay | 62.8° |
| c2 | 47 pF | closed-loop bandwidth | 9.4 MHz |
| r3 | 3.1 kΩ | peaking | 1.2 dB |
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

## lz_ring

The settling run of the two-run form (loop bench at ss_hot and ff_cold) keeps lz_bias, lz_dtc, lz_pfd, lz_cp and lz_lf on transistors and replaces lz_vco and lz_mmd by lz_ring, which drives the output inverter of lz_mmd's last cell. lz_ring holds the oscillator cubic of the lock band and the divided phase against the reference frame, as lz_phase does, and takes the divide ratio from modsel retimed by d_dff on the rising edge of div. Its output is the inverted divided phase, a tanh of its sine, and the loop bench sets its edge to the fall time of lz_mmd's last cell in a free run of the transistor ring and divider at the same corner.

| port | direction | meaning |
|---|---|---|
| vtune | in | tuning voltage |
| m0, m1, m2 | in | retimed modsel, 0 or level |
| divb | out | inverted divider output, 0 to vhigh |
| freq | out | oscillator frequency in GHz, as a voltage |
| theta | inout | divided phase against the reference frame, a state node |

| parameter | meaning |
|---|---|
| f0, v0, k1, k2, k3, fmin | oscillator, as in lz_phase |
| fref | reference frequency |
| vhigh, level | output swing and the level of a modsel bit |
| sharp | tanh gain of the output edge |
| phase0 | divided phase at time 0 |
