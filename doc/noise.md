# Jitter estimate

The integrated jitter of Lizendo is an estimate. ngspice has no periodic noise analysis and its devices are silent in a transient, so every source is taken from .noise at an operating point and shaped by the loop equations of lizendo/loopgain.py. The ring is the exception in method only: its noise currents come from .noise at frozen points of its cycle and its sensitivity from charge kicks in a transient. Nothing here is a measured random jitter.

## Ring

The ring runs in the band and at the vtune where the loop locks at 5.1 GHz, loaded as in the loop by lz_mmd (divide by 10), lz_outbuf with 200 fF of trunk, and kit inverters on their own supplies for enable and the band bits. The decks take a copy of lz_vco, written into the run folder as ring_probe.spice, whose stage outputs (n1, n2, n3) and bias nodes (vbp, vbn) are ports.

bench/ring_isf.sp injects 8 kicks into each of the five nodes in turn, 0.75 fC into a stage output and 2 fC into a bias node, each kick one cycle and an eighth later than the one before, so the kicks step through the cycle. The kicks alternate in sign, so the kicked run never drifts more than one shift from the run without kicks. The same deck runs without kicks, with the kicks and with twice the charge into n1 and vbp alone. The phase shift of each kick is the change in the mean edge offset between the two runs over the span from 0.6 to 0.08 period before the next kick, and the last kick is read one kick spacing after it. The span ends short of the kick because an edge that has crossed mid supply but not yet left its hysteresis band can be pushed back across by the kick, and its crossing would then carry that kick's charge. The sensitivity per charge (rad/C) of each node is that shift over the charge. For n1 and vbp, the largest difference between the curves of the two charges, taken on a common grid of 8 phases and relative to the largest sensitivity, is printed as the linearity, and the worse node sets it.

The kick runs take a time step ceiling of 1.5 ps (noise.KICK_STEP) at every corner instead of the 4 ps of the vco decks. The trapezoidal rule lengthens the period by (2πfh)²/12 of itself, 0.27 ps at 4 ps and 0.04 ps at 1.5 ps, and the kicked and unkicked runs do not cut their steps in the same places, so part of that error is read as shift. A kick into n1 near the zero of its sensitivity moves the edges by a few femtoseconds, and at 4 ps the linearity moved by 2 % for 0.6 mV of vtune (doc/failures/vco-kick-linearity-scatter.md). ring_run refuses a step whose period error passes 0.05 ps.

bench/ring_noise.sp holds the five nodes with voltage sources at the values of the run without kicks at 8 phases of one cycle. The current noise of each holding source, read through a current-controlled source, is that node's noise current. Every node carries 10 Gohm to ground (rshunt). Newton can miss a frozen point's operating point or settle on a spurious one far outside the rails, so each point tries the paths of noise.NEWTON_PATHS in turn and takes the first whose operating point keeps every node within 0.1 V of the rails, and fails when none does (doc/failures/model-jitter-ring-noise-stop.md). Every device's part is split into flicker and white. The white densities add in power over the cycle with the square of the sensitivity. A device keeps one sign over the cycle, so its flicker amplitude is weighted by the sensitivity, averaged over the cycle and then squared, which is why the bias nodes carry most of the flicker.

## Other sources

| source | deck | operating point | shaping |
|---|---|---|---|
| pump | bench/pump_noise.sp | lz_bias and lz_cp, vctrl held at the lock voltage, both switches on for the reset pulse share of the period and off for the rest | pump current to output phase |
| bias | bench/pump_noise.sp | the lz_bias devices of the same runs | pump current to output phase |
| filter | bench/filter_noise.sp | lz_lf with preset low, vctrl held at dc through 1 Gohm | tuning voltage through the oscillator gain, high pass |
| delay line | bench/edge_noise.sp | lz_dtc at the lock code with its output held at vdd/2 | timing noise once a reference period, low pass |
| quantisation | none | one DTC step, uniform | as the delay line |
| reference | bench/edge_noise.sp | kit inverter chain output held at vdd/2, plus a source floor of -150 dBc/Hz | reference phase times N, low pass |

The edge noise of a held stage is its white current density integrated on the stage load while the drive carries the edge to mid supply, divided by the slope there. Only the output stage of the reference chain and of lz_dtc is held, and every other inverter in the path is taken to add as much (2 in the reference chain, 26 in lz_dtc). The flicker of the edge blocks is not included. The lz_mmd and lz_pfd noise is not estimated.

The loop is params.loop at the lock vtune and N = 10.2, with the detector gain and the band's gain at that point. Each source is integrated from 10 kHz to 100 MHz at the carrier, and the total is the sum of the densities.

## Use

`python3 -m lizendo.noise run --corner CORNER` fits the band at 5.1 GHz from short vco runs, takes the nominal pump and delay line of the model with a detector gain of 1.2 times Icp, and prints the figures. Its run folder is $LIZENDO_LOCAL/noise/CORNER. The model bench can call `noise.jitter_figures(corner, params, workdir)` with its own parameters. `make noise-figure NOISE_RUN=folder` draws doc/figures/phase_noise.png from the phase_noise.txt of a run.

## Results

The model bench calls jitter_figures at every corner with its own fitted parameters. The tt column is the model bench at tt on the tree with R2 and R3 at 3.1 kΩ (`LIZENDO_CORNER=tt python3 -m lizendo.bench model`). The ss_hot column is jitter_figures run alone on the same tree with the parameters of the loop equations at ss_hot (`python3 -m lizendo.loop equations --corner ss_hot --no-sense`), which is the model bench's own call. At ff_cold that tree's ring noise deck stopped, so no figure is given there. The signoff run of commit a68cc2c (bench model at every corner, after the Newton paths of the ring noise deck) gave jitter_ps 1.83, 2.42 and 1.41 ps at tt, ss_hot and ff_cold, with the ring at 1.79, 2.38 and 1.37 ps, ring_l_1mhz_dbc −82.9, −81.4 and −84.3 dBc/Hz and ring_isf_linearity_pct 2.9, 4.1 and 2.6 %. Every figure is an estimate from .noise and the ring's impulse sensitivity at the 5.1 GHz lock point.

| figure | tt | ss_hot | budget |
|---|---|---|---|
| jitter_ps | 1.82 | 2.43 | 2.3 (limit 5, stretch 4) |
| jitter_vco_ps | 1.79 | 2.39 | 2.0 |
| jitter_pump_ps | 0.05 | 0.06 | 1.0 with filter and bias |
| jitter_filter_ps | 0.36 | 0.43 | |
| jitter_bias_ps | 0.01 | 0.01 | |
| jitter_dtc_ps, jitter_dtc_quantisation_ps | 0.03, 0.08 | 0.06, 0.13 | 0.4 |
| jitter_reference_ps | 0.05 | 0.05 | 0.1 |
| loop_bw_mhz at the lock point | 9.53 | 8.39 | |
| ring_l_1mhz_dbc | −83.0 | −81.4 | −80 |
| ring_flicker_corner_mhz | 0.13 | 0.10 | 2 |
| ring_isf_linearity_pct | 2.7 | 1.9 | |
| noise_cpu_s | 98 | 92 | 300 |

The ring sets the total at both corners. Lowering R2 from 3.75 to 3.1 kΩ took the loop bandwidth at the lock point from 11.89 to 9.53 MHz at tt and from 10.28 to 8.39 MHz at ss_hot, and the jitter from 1.75 to 1.82 ps and from 2.35 to 2.43 ps, because more of the ring's noise passes above the lower bandwidth (doc/failures/model-bandwidth-high-ff-cold.md).

The ring as it now stands (scaled to its power budget) was run by hand at each corner with `python3 -m lizendo.noise run --corner CORNER --band BAND`, taking the lock band that the vco bench's band table gives there. These runs use the model's nominal pump, filter and delay line with a detector gain of 1.2 times Icp, so only their ring figures stand for the design. All are estimates from .noise and the ring's impulse sensitivity.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, vtune_lock_v | 30, 0.366 | 22, 0.340 | 43, 0.343 |
| ring_l_1mhz_dbc | −82.9 | −81.4 | −84.4 |
| ring_isf_linearity_pct | 2.8 | 4.1 | 4.9 |
| jitter_vco_ps | 1.72 | 2.31 | 1.28 |
| jitter_ps (nominal pump and filter) | 1.77 | 2.36 | 1.32 |
| ring_noise_retried_points | 0 | 0 | 1 |
| noise_cpu_s | 86 | 93 | 113 |

These hand runs took the kicks on the 4 ps step of the vco decks (3 ps at ff_cold), and their linearity figures are not resolved (doc/failures/vco-kick-linearity-scatter.md).

The ring with the slow input was run the same way at each corner with the kicks on the 4 ps step (3 ps at ff_cold) and on the 1.5 ps step with the settled span that ends before each kick. Each column pair is one lock band and vtune. The figures are estimates from .noise and the ring's impulse sensitivity, and the processor times are those of a shared machine, where a repeat of the ff_cold run on 1.5 ps took 109 s for the kicks and 148 s in all.

| figure | tt, 4 ps | tt, 1.5 ps | ss_hot, 4 ps | ss_hot, 1.5 ps | ff_cold, 3 ps | ff_cold, 1.5 ps |
|---|---|---|---|---|---|---|
| band, vtune_lock_v | 30, 0.367485 | 30, 0.367485 | 22, 0.360321 | 22, 0.360321 | 44, 0.360051 | 44, 0.360051 |
| ring_isf_linearity_pct | 4.05 (n1) | 2.14 (vbp) | 1.96 (vbp) | 1.86 (vbp) | 4.10 (n1) | 1.59 (vbp) |
| linearity at n1 | 4.05 | 0.80 | 1.15 | 0.85 | 4.10 | 0.45 |
| ring_isf_period_ps | 196.13 | 195.86 | 196.14 | 195.87 | 196.06 | 195.98 |
| ring_l_1mhz_dbc | −82.70 | −82.87 | −81.26 | −81.26 | −84.35 | −84.43 |
| jitter_vco_ps | 1.860 | 1.821 | 2.439 | 2.440 | 1.382 | 1.367 |
| jitter_ps (nominal pump and filter) | 1.899 | 1.861 | 2.480 | 2.481 | 1.420 | 1.406 |
| ring_isf_cpu_s | 67 | 107 | 66 | 95 | 92 | 97 |
| noise_cpu_s | 96 | 131 | 98 | 120 | 125 | 123 |

At tt, five vtunes within 1.5 mV of the lock point gave a linearity of 2.03 to 2.45 % on the 1.5 ps step, against 2.8 to 5.9 % on 4 ps. vbp now sets the figure at every corner. The step moves the ring's phase noise at 1 MHz by at most 0.2 dB and the jitter by at most 2 %.

doc/figures/phase_noise.png shows the tt run by source, drawn from its folder with

```
python3 -m lizendo.noise plot build/local/model/tt/noise doc/figures/phase_noise.png \
    --label "5.1 GHz at tt by source, estimate from .noise and the ring's impulse sensitivity (bench model)"
```
