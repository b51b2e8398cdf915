# Crossings

The three corners of CI take process, supply, temperature and passives to their ends together. The crossings combine them the other way, and each block's shortest bench runs once at every crossing outside CI before the corners count as closed. The crossings are entries of the CORNERS table in lizendo/spice.py.

| crossing | process | vdd | temperature | res_scale, cap_scale |
|---|---|---|---|---|
| ss_cold | ss | 0.665 V | −40 °C | 1.2 |
| ff_hot_low | ff | 0.665 V | 125 °C | 0.8 |
| tt_rc_low | tt | 0.700 V | 25 °C | 0.8 |
| tt_rc_high | tt | 0.700 V | 25 °C | 1.2 |

## Running

`make crossings` runs every step below at each crossing, one after another, and `make crossings CROSSINGS=ss_cold` runs one crossing. Each step runs in a process of its own and works in build/crossings/NAME/STEP, where figures.txt holds its figures, its exit code and its processor time, and log.txt everything else it printed.

| step | run | rows it answers |
|---|---|---|
| vco | bench vco | every vco row |
| dtc | bench dtc | every dtc row |
| dtc_edges | bench dtc_edges | every dtc_edges row |
| pump | bench pump (lz_bias, lz_cp, lz_lf) | icp_r2, bias_startup |
| detector | the detector runs of bench model (`python3 -m lizendo.pump detector`): lz_pfd and lz_cp as lz_core drives them at the bottom, middle and top of the control window, the trim skews and five mismatch seeds | sense_trim_step, sense_trim_monotonic, sense_trim_residual |
| mmd_top | lizendo.mmd.check_ratios at 8.32 GHz (6.4 GHz times 1.3), every ratio from 8 to 15 and the retiming | none, every ratio must be right (all_ok = 1) |
| mmd_bottom | the same at 4.0 GHz, where the TSPC nodes hold longest | as mmd_top |
| equations | `python3 -m lizendo.loop equations --corner NAME --no-sense` | bandwidth_low, bandwidth_high, phase_margin |

The benches run as signoff runs them at a corner, except that their two workers are set to one, so exactly one ngspice process runs at a time. The figures do not depend on the number of workers. The sense trim figures are taken at the middle of the control window, where bench model takes them at the lock voltage.

The rows are read from signoff/lizendo.toml and the limits file it includes. A figure is held to the row of the same bench and name at every crossing, unless the row names its corners (vco_power, icp_r2_vdd_low and icp_r2_vdd_high are held at tt alone). A step that stops, a figure that a step owes and did not print, a line of its output that is not a figure and a divider with a wrong ratio each fail the target. It runs every step first and then exits non-zero. build/crossings/summary.md holds every figure against its row, the processor time and the failures, and `python3 -m lizendo.crossings summary` judges the run folders again without running them.

## Results

The figures come from one `make crossings` of all four crossings. Its circuits, benches, model and logic are those of commit 42ae789. The run went over commits cc429dc, 12f6beb and 5685274 of the crossings code, which differ from each other only in how the summary is judged and written, and ff_hot_low and tt_rc_low started with such a change not yet committed. The summary was judged again at 739d072 with `python3 -m lizendo.crossings summary`. Every figure is from the schematic, except the bandwidth and the phase margin, which are the loop equations on the block runs at the crossing (model).

| row (limit) | ss_cold | ff_hot_low | tt_rc_low | tt_rc_high |
|---|---|---|---|---|
| lowest frequency (at most 4.0 GHz) | 1.98 GHz | 3.36 GHz | 3.51 GHz | 1.95 GHz |
| highest frequency (at least 6.4 GHz) | 12.11 GHz | 13.71 GHz | 15.15 GHz | 12.22 GHz |
| band overlap (at least 25 % of spacing) | 118 % | 176 % | 172 % | 209 % |
| ring against the enable driver's supply (±100 MHz/V) | −0.01 MHz/V | −0.82 MHz/V | −0.07 MHz/V | −0.03 MHz/V |
| ring against the band drivers' supply (±100 MHz/V) | +0.02 MHz/V | −0.57 MHz/V | −2.57 MHz/V | −0.08 MHz/V |
| tuning gain ratio over the window (at most 1.5) | 1.426 | 1.134 | 1.115 | 1.110 |
| tuning range of a band in spacings (at least 1.6) | 2.16 | 2.74 | 2.67 | 3.07 |
| duty cycle at the output (47 to 53 %) | 52.3 % | 52.4 % | 51.1 % | 51.1 % |
| DTC range at the loop's timing (at least 275 ps) | 499 ps | 452 ps | 487 ps | 578 ps |
| code table from stage delays (at most 0.5 ps) | 0.105 ps | 0.162 ps | 0.040 ps | 0.115 ps |
| false, lost edges and hot switches, dtc and dtc_edges (none) | 0 | 0 | 0 | 0 |
| Icp·R2 against the design product (±5 %) | −0.08 % | −1.93 % | −0.96 % | +1.31 % |
| bias start-up (at most 1000 ns) | 62 ns | 31 ns | 32 ns | 54 ns |
| sense trim, largest step (at most 1 ps) | 0.58 ps | 0.55 ps | 0.57 ps | 0.56 ps |
| sense trim, smallest step (at least 0.2 ps) | 0.48 ps | 0.51 ps | 0.50 ps | 0.53 ps |
| sense decision at the best code against the balance point (±0.5 ps) | −0.02 ps | −0.25 ps | +0.07 ps | −0.05 ps |
| lowest closed-loop bandwidth (at least 4 MHz) | 7.43 MHz | stopped | 7.07 MHz | 9.76 MHz |
| highest closed-loop bandwidth (at most 16 MHz) | 13.71 MHz | stopped | 7.92 MHz | 12.89 MHz |
| lowest phase margin (at least 50°) | 54.9° | stopped | 60.9° | 56.1° |

Every row held at the crossings is met where it was measured. The loop equations at ff_hot_low stopped in the divider delay run that they take from lizendo.mmd (doc/failures/mmd-delay-run-ff-hot-low.md), so the three loop rows have no figure there. The same loop equations at ff_hot_low, run once outside the target with the delay run of lizendo.mmd ending 0.5 ns later, gave a settled divider delay of 61.38 ps, a bandwidth of 7.15 to 8.79 MHz and a lowest margin of 61.0° at 4.0 GHz (band 57, 0.465 V) in 309 CPU s. That run is a diagnosis of the stop and is not the target's record. lizendo.mmd's delay run now lasts one divider period more (commit 4529710), and the equations step alone at ff_hot_low (`python3 -m lizendo.crossings step ff_hot_low equations`, on the circuits of 42ae789) then gave a bandwidth of 7.15 to 8.79 MHz and a lowest margin of 61.0° at 4.0 GHz (band 57, 0.465 V) in 309 CPU s, with band 39 nearest 5.1 GHz. Its figures are read from that run's log, because the step was started by hand with its output and log in one file, so build/crossings/summary.md still lists the stop. The whole target has not been run again. The lowest margin at ss_cold is at 4.3 GHz in band 27 at the top of the window (0.465 V), and the lowest bandwidth at tt_rc_low is at 6.0 GHz in band 36 at 0.5 V.

The blocks' other figures have no row. The PFD reset pulse is held to the architecture's budget of 15 to 30 ps.

| figure | ss_cold | ff_hot_low | tt_rc_low | tt_rc_high |
|---|---|---|---|---|
| band nearest 5.1 GHz | 23 | 39 | 42 | 22 |
| ring power, band nearest 5.1 GHz (row at tt alone) | 1.88 mW | 3.37 mW | 3.24 mW | 2.60 mW |
| bank span | 5.60 | 3.74 | 3.96 | 5.50 |
| largest DTC code within 0.85 ns | 311 | 511 | 511 | 421 |
| DTC step, mean | 1.60 ps | 0.88 ps | 0.95 ps | 1.37 ps |
| DTC INL, nominal | 3.80 ps | 1.68 ps | 1.29 ps | 1.90 ps |
| DTC latch margin | 15.7 ps | 7.5 ps | 8.3 ps | 12.3 ps |
| Icp at vmid, code of the loop | 41.6 µA | 61.3 µA | 61.9 µA | 42.2 µA |
| up and down match over the window | 0.13 % | 0.44 % | 0.36 % | 0.16 % |
| detector gain at vmid | 0.0509 fC/ps | 0.0780 fC/ps | 0.0772 fC/ps | 0.0506 fC/ps |
| PFD reset pulse, up and down, shortest over the window | 21.9, 22.9 ps | 16.6, 19.8 ps | 16.6, 19.2 ps | 19.5, 21.7 ps |
| detector offset of five seeds (10 mV), sigma | 0.83 ps | 0.70 ps | 0.53 ps | 0.60 ps |
| largest seed offset | −1.37 ps | −1.96 ps | −1.57 ps | +1.65 ps |
| every divide ratio and the retiming right, 8.32 and 4.0 GHz | yes | yes | yes | yes |
| clock-to-div delay at 8.32 GHz | 78.9 ps | 61.3 ps | 61.2 ps | 66.4 ps |

The ring draws more than its 3 mW budget at ff_hot_low and tt_rc_low, where lz_bias sets a larger current through its smaller resistor. The power row is held at tt alone, so this is not a miss. The DTC at ss_cold is clamped to code 311 by the 0.85 ns limit and still covers 499 ps.

## Processor time

CPU seconds of each step with its simulations, one ngspice process at a time on a machine shared with other runs.

| step | ss_cold | ff_hot_low | tt_rc_low | tt_rc_high |
|---|---|---|---|---|
| vco | 159 | 117 | 126 | 146 |
| dtc | 46 | 35 | 46 | 34 |
| dtc_edges | 28 | 53 | 49 | 53 |
| pump | 15 | 18 | 15 | 16 |
| detector | 149 | 163 | 214 | 197 |
| mmd_top | 199 | 203 | 232 | 225 |
| mmd_bottom | 279 | 309 | 324 | 300 |
| equations | 366 | 169, stopped | 346 | 352 |
| total | 1240 | 1068 | 1352 | 1322 |

## Failures

| crossing | run | seen | cause |
|---|---|---|---|
| ff_hot_low | equations | stopped with "divider gave 4 edges in the delay run" | the divider's first cycle from 0 V took 12 clock cycles, so its first regular edge came 0.567 ns after one period, beyond the 0.5 ns that the delay run of lizendo.mmd allows, and the last edge it needed fell 68 ps after the end of the run (doc/failures/mmd-delay-run-ff-hot-low.md) |

## lz_track

lz_track was added after that run, and its own runs (`vco.track_run` and `vco.track_step_run`, schematic) were made at the two crossings of temperature and process.

| figure | ss_cold | ff_hot_low |
|---|---|---|
| gm, gout | 1.19 µS, 86 nS | 1.67 µS, 211 nS |
| input offset | −1.3 mV | +2.9 mV |
| hold leakage | 21 pA | 671 pA |
| tracking slope against the operating points | within 1.1 % | within 0.3 % |
| reset to within 1 mV of vmid after enable falls | 446 ns | 77 ns |

## Blocks changed after the run

lz_vco got its slow second input and lz_core got lz_track after the run above, so the vco figures at the crossings are those of the ring without the slow pair. At tt, ss_hot and ff_cold the vco bench's range, overlap, gain ratio, spacings, duty and power moved by at most 3 % with the slow pair at vmid, and the supply slopes stayed within ±6 MHz/V (doc/drift.md). The vco step of the crossings has not been run on the present ring.
