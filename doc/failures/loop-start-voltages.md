# Loop run starts away from its lock voltage

## Seen

In the tt transistor deck at 5.1 GHz (band 18), the pre-run with the reference held back showed the ring 2.9 MHz slower in the core than the model fitted to the vco bench predicts at the same vtune. With the filter started at the model's lock voltage (0.3367 V), preset also moved vctrl by +1.0 mV, n2 by +0.27 mV and vtune by +1.1 mV towards vmid (0.35 V) in the 1.2 ns before the loop closed. Together these leave the filter about 70 fC away from its lock charge, which the loop can only remove through a tail with the slow time constant of about 150 ns.

## Cause

The vco bench times a ring that starts cold over three periods, and its band is fitted by a cubic over seven points, so its centre frequency is good to a few MHz only. At 2.4 GHz/V, 2.9 MHz is 1.2 mV of vtune, or 59 fC on C2. The logic holds preset from enable until the start write, and the preset switches pull every filter node towards vmid during that time.

## Fix

The loop bench runs the deck with the reference held back first. The ring's frequency there moves the model's centre frequency before the model finds the lock voltages. The pull of preset, as the same pre-run measures it, offsets the initial voltages, and the pre-run is repeated (at most three times) until the charge on the filter when preset lets go is within 0.02 mV of the lock charge and every node within 0.5 mV. The bench prints ring_core_offset_mhz, start_residue_mv and start_charge_residue_mv.
