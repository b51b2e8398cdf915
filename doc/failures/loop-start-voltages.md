# Loop run starts away from its lock and bias point

## Seen

In the tt transistor deck at 5.1 GHz (band 18), the pre-run with the reference held back showed the ring about 3 MHz slower in the core than the model fitted to the vco bench predicts at the same vtune. With the filter started at the model's lock voltage (0.3367 V), preset also moved vctrl by +1.0 mV, n2 by +0.27 mV and vtune by +1.1 mV towards vmid (0.35 V) in the 1.2 ns before the loop closed.

A lock run started that way (lz_dtc latch and lz_pfd input buffers in place) undershot to −7.4 ps where the model undershot to −2.9 ps, and it ended 5.9 ps from its balance point with 0.31 fC a cycle still entering the filter. In the same run the dummy node of lz_cp stood 130 to 180 mV above vctrl and nbias 10 mV below its operating point, both still recovering at 8 ns.

## Cause

The vco bench times a ring that starts cold over three periods, so its centre frequency is good to a few MHz only. At 2.4 GHz/V, 3 MHz is 1.2 mV of vtune, or 59 fC on C2. The logic holds preset from enable until the start write, and the preset switches pull every filter node towards vmid during that time.

The deck booted the logic from d_source, which drops events in the first 0.2 ns, so enable stayed low for 0.35 ns. lz_bias parks its pass device while enable is low, its gate rose by about 30 mV, and nbias fell by 12 mV. The pump's sink current fell with it while the source, held by the 5 pF on pgate, did not, so the 100 fF dummy node integrated the difference. The replica loop of lz_cp takes microseconds to bring it back, so the pump's charge per pulse drifted through the whole lock run.

## Fix

The boot is played from pwl sources through an adc bridge, and enable is the first write, so enable rises about 30 ps into the run. The loop bench runs the deck with the reference held back first. The ring's frequency there moves the model's centre frequency before the model finds the lock voltages. The pull that the same pre-run shows offsets the initial voltages of the filter nodes and of the slow nodes of lz_bias and lz_cp (gate, pgate, dummy), and the pre-run is repeated (at most five times) until, when preset lets go, the filter charge is within 0.02 mV of the lock charge and every node within 0.5 mV of its target. The bench prints ring_core_offset_mhz, start_residue_mv, start_charge_residue_mv, start_bias_residue_mv and start_attempts.
