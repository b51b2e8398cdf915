# lz_vco: ring phase noise above its budget

## Seen

The first ring drew 0.31 mW at tt and 0.20 mW at ss_hot (bench vco) and gave −74.6, −73.3 and −76.0 dBc/Hz at 1 MHz at tt, ss_hot and ff_cold (bench model, an estimate from .noise and the impulse sensitivity), against −80 dBc/Hz. Alone it gave 5.05 ps of jitter at ss_hot, more than the jitter row allows for the whole loop.

## Cause

The estimate run by hand on that ring at tt (band 18 at 0.35 V) split the white part at 1 MHz into −84.6, −85.1 and −84.7 dBc/Hz from n1, n2 and n3, −80.3 dBc/Hz from vbp and −86.0 dBc/Hz from vbn, with a flicker corner of 0.58 MHz. The noise was thermal, half of it from the pmos diode and the V-to-I behind vbp, and every part of it scales with a current that was a tenth of the budget.

## Fix

Every width, capacitor and current of the ring, its bias and its bank is about ten times the first ring's, the V-to-I is rebuilt (vco-tuning-gain-cold.md) and the floor comes from a 320 Ω resistor. At the band nearest 5.1 GHz at vdd/2, lz_vco draws 2.88 mW at tt, 2.23 mW at ss_hot and 4.01 mW at ff_cold (bench vco, schematic). The estimate at the 5.1 GHz lock point (python3 -m lizendo.noise run --corner, hand parameters; at ff_cold the ring parts alone, because the pump noise deck found no operating point there) gives:

| corner | band | L at 1 MHz | flicker corner | ring jitter, 10 kHz to 100 MHz | kick linearity |
|---|---|---|---|---|---|
| tt | 30 | −83.0 dBc/Hz | 0.13 MHz | 1.72 ps | 2.6 % |
| ss_hot | 22 | −81.4 dBc/Hz | 0.10 MHz | 2.31 ps | 4.3 % |
| ff_cold | 44 | −84.6 dBc/Hz | 0.15 MHz | 1.27 ps | 2.5 % |

A run of the same design at tt with 1.5 fC ring kicks split the white part at 1 MHz into −91.8, −92.3 and −92.3 dBc/Hz from the ring nodes, −87.4 dBc/Hz from vbp and −90.5 dBc/Hz from vbn, so the bias still sets half of it. A second attempt with the bias diodes and the ring's current sources at half their fins, for a lower gm/I at the same current, gave −82.5 dBc/Hz at tt and was dropped. ss_hot meets −80 dBc/Hz but misses the −82 dBc/Hz aimed at by 0.6 dB; degenerated bias mirrors, the remaining lever within the power budget, were not tried.
