# Ring kick linearity: over 5 % at tt with the slow input, within the scatter of the measurement

## Seen

The model bench at tt with the slow input in lz_vco printed ring_isf_linearity_pct = 5.06 against the row's 5 %, with band 30 at the fitted lock voltage of 0.367369 V. The README gives 2.9 % for the ring without it. The same measurement (noise.ring_sensitivity, schematic, by hand) gave:

| vtune | ring without the slow input | ring with the slow input |
|---|---|---|
| 0.3665 V | 5.52 % | 3.26 % |
| 0.36737 V | 2.37 % (3.05 % with the floor resistor at 335 Ω) | 5.06 % |
| 0.3677 V | 3.11 % | 3.77 % |
| 0.3680 V | not run | 2.78 % |

At ss_hot (band 22, 0.35 V) and ff_cold (band 44, 0.36 V) the ring with the slow input gave 3.98 % and 2.88 %. Every figure is the larger of n1 and vbp, and n1 set it in every run at tt.

## Cause

Not traced. A vtune change of 0.6 mV, which moves the ring by about 0.03 %, moves the figure by more than 2 %, in the ring without the slow input as much as in the ring with it. The figure therefore scatters by about ±1.5 % around 3.5 % with the operating point, and the slow input does not raise it. The kicks are read from the phase of ring edges on the 4 ps step ceiling of the vco decks, which is a likely source of the scatter.

## Fix

None yet. The row is met at the other points and corners, but at the exact lock voltage of the tt model bench it is missed by 0.06 %. A finer time step or more kicks per phase in the kick runs of lizendo/noise.py would show whether the scatter is numerical.
