# Jitter estimate

The integrated jitter of Lizendo is an estimate. ngspice has no periodic noise analysis and its devices are silent in a transient, so every source is taken from .noise at an operating point and shaped by the loop equations of lizendo/loopgain.py. The ring is the exception in method only: its noise currents come from .noise at frozen points of its cycle and its sensitivity from charge kicks in a transient. Nothing here is a measured random jitter.

## Ring

The ring runs in the band and at the vtune where the loop locks at 5.1 GHz, loaded as in the loop by lz_mmd (divide by 10), lz_outbuf with 200 fF of trunk, and kit inverters on their own supplies for enable and the band bits. The decks take a copy of lz_vco, written into the run folder as ring_probe.spice, whose stage outputs (n1, n2, n3) and bias nodes (vbp, vbn) are ports.

bench/ring_isf.sp injects 20 kicks of 0.25 fC into each of the five nodes, each kick one cycle and a twentieth later than the one before, so the kicks step through the cycle. The same deck runs without kicks, with the kicks and with twice the charge into n1 alone. The phase shift of each kick is the change in the mean edge offset between the two runs over the last 0.6 period before the next kick. The sensitivity per charge (rad/C) of each node is that shift over the charge, and the difference between the two charges at n1 is printed as the linearity.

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

At ff_cold the kick linearity of this hand run lies close to its 5 % limit, while an earlier run 47 µV lower in vtune gave 3.2 % and the model bench's own lock point in the signoff run gave 2.6 %. It is set at n1 by the two kicks nearest the zero of its sensitivity, where the response to the larger charge differs by 0.05 of the largest sensitivity.

doc/figures/phase_noise.png shows the tt run by source, drawn from its folder with

```
python3 -m lizendo.noise plot build/local/model/tt/noise doc/figures/phase_noise.png \
    --label "5.1 GHz at tt by source, estimate from .noise and the ring's impulse sensitivity (bench model)"
```
