# Drift tracking

The loop locks with its band frozen, and one band tunes about two band spacings across the control window. When the die then warms from −40 to 125 °C, or the supply moves by 5 %, the lock band at vmid moves by about 10 % of its frequency, more than vtune alone can follow. A slow second tuning input on lz_vco therefore recentres vctrl while the loop is locked. lz_track integrates vctrl against vmid into a capacitor whose voltage, vslow, drives that input. It integrates while lz_ctrl asserts track (the locked state alone), holds vslow while track is low, and returns vslow to vmid while enable is low. A cold start passes through reset with enable low, so it begins from the centre of the slow range if enable stays low for the reset time given below, while a channel hop, a loss of lock and the start field keep vslow, so the band counts of a hop see the ring as it is.

## Slow input of lz_vco

The slow input is a second complementary V-to-I pair beside the vtune pair, summed in the same pmos diode, so the ring itself is unchanged. Its nmos half carries the upward reach and its pmos half the downward reach. The floor resistor was raised from 320 to 335 Ω so that the ring carries the same current with vslow at vdd/2 as it did without the slow input.

| device | size | reason |
|---|---|---|
| Nsn, Rsn | nmos_lvt 45 fins, l = 80 nm, 320 Ω | 2.5 times ntn, because the upward reach binds at 125 °C and 0.665 V (doc/failures/vco-slow-reach-hot.md) |
| Nsp, Rsp | pmos_rvt 22 fins, l = 80 nm, 480 Ω | as ntp, the downward reach is the easier side |
| Rfloor | 335 Ω | takes back the net current of the pair at vdd/2 |

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | |
| vtune | in | tuning voltage from lz_lf |
| vslow | in | slow tuning input from lz_track, 0.1 V to vdd − 0.1 V |
| band0 to band5 | in | band code, a larger code adds capacitance |
| enable | in | powers the ring |
| out | out | ring output at full swing |

The vco bench was run by hand at each corner before and after the slow input was added, with vslow held at vdd/2 (schematic). Every row stays met, and the frequencies move by less than 1 %.

| figure | tt before, after | ss_hot before, after | ff_cold before, after |
|---|---|---|---|
| f_low_ghz | 2.572, 2.570 | 1.857, 1.843 | 3.537, 3.567 |
| f_high_ghz | 13.544, 13.534 | 11.946, 11.881 | 14.973, 15.053 |
| overlap_pct | 193.5, 193.0 | 94.7, 96.9 | 364.1, 362.2 |
| tuning_spacings | 2.907, 2.894 | 1.917, 1.939 | 4.609, 4.593 |
| kvco_ratio | 1.086, 1.115 | 1.096, 1.091 | 1.252, 1.286 |
| duty_pct | 51.10, 51.09 | 51.46, 51.44 | 50.71, 50.67 |
| vco_power_mw | 2.877, 2.882 | 2.232, 2.228 | 4.015, 4.047 |
| band_5g1, f_vmid_ghz | 30, 5.067 and 30, 5.064 | 22, 5.087 and 22, 5.049 | 43, 5.164 and 44, 5.120 |

The ring's phase noise at 1 MHz, an estimate from .noise at frozen points and the impulse sensitivity (noise.ring_sensitivity and ring_noise by hand at ss_hot, band 22 at its 5.1 GHz point), is −81.30 dBc/Hz with the slow input against −81.39 dBc/Hz without, and the model bench at tt printed −82.72 dBc/Hz. The slow pair adds its own noise to the ring's bias, but its degeneration keeps the cost under 0.1 dB. The kick linearity figure of the same estimate scatters with the operating point (doc/failures/vco-kick-linearity-scatter.md).

## lz_track

A degenerated nmos pair compares vctrl with vmid. Its two drain currents are mirrored to a push-pull output, so vslow can swing to within 0.1 V of either rail. The degeneration sets the transconductance to about 1/(Rdeg + 1/gm), which keeps the slow crossover steady where the subthreshold slope of the pair alone would move 1.7 times between −40 and 125 °C. The tail runs from nbias, the pump's reference, through a long device. A transmission gate opened by track low disconnects the output from the hold capacitor, and track low also turns off the tail. A second transmission gate joins vslow to vmid while enable is low.

| port | direction | meaning |
|---|---|---|
| vctrl | in | pump node of lz_lf |
| vmid | in | centre of the control window from lz_bias |
| nbias | in | pump reference of lz_bias |
| track | in | integrate while high, hold while low |
| enable | in | returns vslow to vmid while low |
| vslow | out | slow tuning input of lz_vco, held on Ch |

| device | size | reason |
|---|---|---|
| Nina, Ninb | nmos_slvt 2 fins, l = 80 nm | slvt keeps the tail above 0.1 V at vmid |
| Rdega, Rdegb | 530 kΩ | with 1/gm, about 690 kΩ of transresistance |
| Ntail | nmos_rvt 1 fin, l = 320 nm, gate on nbias | about 0.4 µA from the pump's 3 µA a fin |
| mirrors | rvt 2 fins, l = 320 nm | matching |
| Ngn, Ngp | rvt 1 fin, l = 40 nm | output gate, leaks little in hold |
| Nrn, Nrp | rvt 8 fins, l = 20 nm | reset gates, 0.35 V of drive at vmid, so short and wide (doc/failures/track-reset-gates-cold.md) |
| Ch | 13 pF | slow zero near 30 kHz at the tt lock band |

lz_core places lz_track between the filter and the ring and takes track as its last port, after trim4. Like every other logic input it is driven through a kit inverter in the decks, and the transistor loop holds it low because its runs never reach locked.

The integrator figures below come from operating points of bench/vco_track.sp through kit inverters, with lz_bias supplying nbias and vmid (vco.track_run, schematic). gout is the fall of the output current per volt of vslow, and hold is the larger leakage into vslow with track low and vslow at either end of its range, where the reset gates see 0.25 V.

| corner | gm | gout | offset at vdd/2 | hold leakage |
|---|---|---|---|---|
| tt | 1.43 µS | 129 nS | +1.2 mV | 38 pA |
| ss_hot | 1.11 µS | 135 nS | +1.8 mV | 408 pA |
| ff_cold | 1.88 µS | 156 nS | +1.4 mV | 59 pA |

A transient of bench/vco_track_step.sp (vco.track_step_run, schematic) resets, integrates, holds and resets again, with enable and track through kit inverters. One copy of lz_track starts at the top of the slow range and a second at the bottom, both in hold, and enable falls at 50 ns. The reset time is from that edge until vslow lies within 1 mV of vmid. Enable rises at 2.05 µs, and from 2.5 µs vctrl is held 40 mV above vmid with track high for 2 µs. Track then falls for 1 µs of hold, and enable falls again for 0.5 µs. lz_bias stays enabled on its own driver in this bench (doc/failures/track-step-bias-restart.md).

| corner | reset from the top | reset from the bottom | tracking slope against the operating points | vslow moved in hold |
|---|---|---|---|---|
| tt | 135 ns | 112 ns | 1.0068 | 0.3 µV |
| ss_hot | 243 ns | 195 ns | 1.0027 | 0.1 µV |
| ff_cold | 88 ns | 71 ns | 1.0075 | 1.0 µV |
| ss_cold | 446 ns | 367 ns | 1.0108 | 0.2 µV |
| ff_hot_low | 77 ns | 68 ns | 1.0027 | 0.2 µV |

At the crossings ss_cold and ff_hot_low gm is 1.19 and 1.67 µS and the hold leakage 21 and 671 pA (doc/crossings.md). After 0.49 µs of the second reset vslow lay within 0.22 mV of vmid at every corner. How long a cold start holds enable low is the user's choice. A reset of 0.5 µs brings vslow from anywhere in its range to within 1 mV of vmid at every corner, which moves the lock band by at most 4.2 MHz (the slow input's 4.2 GHz/V at ff_cold). After a shorter reset vslow is held off centre, and the band search counts a ring moved by the slow input's slope times that offset, up to about 1 GHz from an end of the range.

The finite gout makes the integrator leak: with vslow at an end of its range vctrl settles about 20 to 25 mV from vmid (doc/failures/track-output-conductance.md). In hold, 408 pA on 15.6 pF moves vslow by 26 µV a microsecond at ss_hot, and 671 pA on 10.4 pF by 65 µV a microsecond at ff_hot_low. A relock of 30 µs therefore moves the ring by at most 2 mV of vslow, about 8 MHz, which the loop follows as it relocks. While tracking, the same leakage needs only 0.4 mV more of vctrl.

## Range

The slow input's reach was sized from the lock band's frequency at vmid under the drift conditions at each corner's process (vco.drift_runs, schematic, by hand with the final ring). A part can lock at one end of the range and drift to the other, and the band search leaves vctrl up to about one percent of frequency from vmid, so the slow input must move the frequency by the whole span plus that offset in either direction.

| process (lock band) | 25 °C, 0.7 V | −40 °C, 0.735 V | 125 °C, 0.665 V | up from the hot end, needed and reached | down from the cold end, needed and reached |
|---|---|---|---|---|---|
| tt (30) | 5.064 GHz | 5.296 GHz | 4.826 GHz | +9.7 %, +16.2 % | −8.9 %, −17.3 % |
| ss (22) | 5.292 GHz | 5.512 GHz | 5.049 GHz | +9.2 %, +16.8 % | −8.4 %, −16.8 % |
| ff (43) | 4.979 GHz | 5.204 GHz | 4.761 GHz | +9.3 %, +15.8 % | −8.5 %, −17.8 % |

The vco bench prints slow_range_pct, the frequency moved between the two ends of the slow input with vtune at vmid, as a share of the frequency at vdd/2.

| corner | slow_range_pct | ends of the slow input |
|---|---|---|
| tt | 35.6 % | 4.368 to 6.169 GHz |
| ss_hot | 27.1 % | 4.526 to 5.895 GHz |
| ff_cold | 44.1 % | 4.207 to 6.464 GHz |

## Slow crossover

The slow path integrates vctrl into the ring beside its own input, so it adds a pole at zero and a zero where its gain equals the ring's, fz = Ks·gm/(2π·Kvco·Ch), with Ks the slope of the slow input and Kvco that of vtune at vmid. The loop equations (lizendo.loopgain with the slow path, drift.margin_cost) give the cost in phase margin at each corner's nominal loop.

| corner | Ks at vmid | Kvco over the window | gm | Ch with cap_scale | fz | crossover at N = 10.2 | margin taken, N = 10.2 and 12.8 |
|---|---|---|---|---|---|---|---|
| tt | 3.60 GHz/V | 2.08 GHz/V | 1.43 µS | 13.0 pF | 30.2 kHz | 5.85 MHz | 0.30°, 0.37° |
| ss_hot | 2.94 GHz/V | 1.77 GHz/V | 1.11 µS | 15.6 pF | 18.7 kHz | 4.90 MHz | 0.22°, 0.27° |
| ff_cold | 4.22 GHz/V | 2.44 GHz/V | 1.88 µS | 10.4 pF | 49.8 kHz | 7.01 MHz | 0.41°, 0.50° |

Ks and Kvco come from the vco bench at each corner and gm from bench/vco_track.sp (schematic), and the loop is model.nominal at the corner with that Kvco (loop equations). fz therefore lies 140 to 260 times below the crossover (141 at ff_cold, 194 at tt, 262 at ss_hot), and the slow path takes at most half a degree of margin where the loop gain is lowest. The smallest margin of the margin row lies at the highest loop gain, where the cost is smaller still. The model bench at tt, on its fitted blocks, printed fz of 30.0 kHz, a crossover of 5.92 MHz at the lock point and a cost of 0.29° (drift_slow_zero_khz, drift_crossover_mhz, drift_pm_cost_deg).

The slow path follows a frequency ramp with vctrl about (df/dt)/(Kvco·2π·fz) from vmid. At tt that is 2.5 mV for every MHz/µs. Temperature alone moves the tt lock band by about 0.9 MHz/°C, so a ramp of 1 °C/µs costs about 2.3 mV, and thermal drift, which is slower by many orders, leaves only the static offset of lz_track.

## Model run

The model bench at tt runs two drift runs on the model fitted to the block runs at the corner (lizendo/drift.py). The tracked run cold-starts at 5.1 GHz with lz_ctrl through d_cosim, locks, and from 24 µs moves the drift inputs from 25 °C to −40 °C with the supply 5 % high, on to 125 °C with the supply 5 % low, and back, each full swing in 15 µs. The model integrator takes lz_track's gm, gout and offset from bench/vco_track.sp and Ch from the cell netlist. It integrates while lz_ctrl's track output (track_dig) is high and returns to vmid while lz_ctrl's enable output is low, as lz_track does. The untracked run is the same loop with the integrator held off, a deck option of the bench and no switch of the product. It starts in locked at −40 °C and the high supply, on the band that is nearest 5.1 GHz at vmid there, and makes one swing to 125 °C and the low supply.

The figures below come from one run of the drift part alone at tt by hand, drift.drift_figures on the blocks that loop.loop_equations fitted at tt, model with lz_ctrl through d_cosim. Band 30 held 5.1 GHz at a vtune of 0.367 V. The five drift sets put band 30 at vmid at 5.064 GHz (25 °C, 0.7 V), 5.124 GHz (−40 °C), 4.974 GHz (125 °C), 4.896 GHz (0.665 V) and 5.219 GHz (0.735 V). The same run with swings of 30 µs is given beside it.

| figure | tracked, 15 µs swings | tracked, 30 µs swings | untracked, 15 µs swing |
|---|---|---|---|
| run | cold start, then 2.5 swings from 24 µs, 62.5 µs | the same, 100 µs | in locked from the start, one swing, 17 µs |
| reached locked | 18.30 µs | 18.30 µs | at the start |
| loss of lock events (drift_lock_lost) | 0 | 0 | 0 |
| vctrl from vmid at the start of the ramps | 6.9 mV | 6.9 mV | 23 mV |
| largest distance of vctrl from vmid (drift_vctrl_max_mv) | 92.7 mV | 62.4 mV | 283.6 mV |
| farthest beyond the control window | 0, vctrl from 0.289 to 0.443 V | 0, vctrl from 0.310 to 0.412 V | 134 mV, vctrl at 0.634 V |
| slow input used | 0.326 to 0.404 V, 22 % of its half range | 0.319 to 0.423 V, 29 % | held at 0.35 V |
| largest ramp rate | 11 °C/µs, 31.6 MHz/µs | 5.5 °C/µs, 15.8 MHz/µs | 11 °C/µs, 31.6 MHz/µs |
| processor time of the two runs (cpu_drift_runs_s) | 233 s | 341 s | |

With 30 µs swings the run repeats the last model bench run at tt, in which preset still reset the integrator, within 3 µV on every vctrl and vslow figure (drift_vctrl_max_mv 62.362 against 62.360). About 79 mV of the tracked run's 93 mV is the lag of the slow path behind a 31.6 MHz/µs ramp, and the rest is lz_track's gout and the lower slow gain below the middle of the slow range. That leaves 57 mV to the top of the control window. The shorter swing turns back before vslow has caught up, so it covers less of the slow range than the 30 µs swing does. Without tracking, vctrl leaves the control window by 134 mV, where the pump's currents no longer match. The model keeps lock there because its oscillator curve is extended past the window, so the untracked run shows the loss of the control window rather than a loss of lock.

The drift blocks (the lock band at three slow levels under five conditions, and the lz_track operating points and transient) took 25 CPU s and the two model runs, in two threads, 233 CPU s together (cpu_drift_blocks_s and cpu_drift_runs_s), 258 s against 375 s with 30 µs swings in the same session on the shared machine. The last whole model bench at tt with 30 µs swings took 1195 CPU s, of which 352 s were the drift parts.

## Limits

The model's reset switch brings vslow to vmid within the 38 ns for which its cold start holds enable low, while lz_track needs up to 0.45 µs, so the model does not show a short reset. The drift runs ran at tt alone, and the whole model bench has not been run with 15 µs swings yet. The transistor decks hold track low, so no transistor run has tracked yet. The supply sets of the model are taken at the same share of their own slow range, and vmid does not follow the supply in the model. The last model bench run at tt printed a ring kick linearity of 5.06 % at tt against the row's 5 %, within the scatter of that estimate (doc/failures/vco-kick-linearity-scatter.md).
