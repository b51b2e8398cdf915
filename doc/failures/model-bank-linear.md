# Band bank not linear in its capacitance

## Seen

A band model with the oscillator period at vmid linear in the added capacitance, fitted to band 0 and the six single-bit bands at tt (vco runs at vmid), put band 63 at 2.37 GHz against 2.04 GHz measured (16 % high), band 31 11 % high and band 18 1.9 % high. Applied to the vco bench's table of all 64 bands at tt (geometric mean of the two window ends) and anchored to band 18, it was up to 3.4 % off within four bands of band 18, against a band spacing of about 3 %.

## Cause

The bits slow the ring more when more of them are set, so their periods do not add. In the same table, bit 4 adds 2.7 % more period with bit 0 set than alone, and a pair of adjacent high bits adds up to 15 % more. Why the effective capacitance of a bit grows with the load already on the node is not traced yet.

## Fix

The period is bank_period + s + bank_curve s², with s the sum of the steps of the bits set. The steps still pass through the single-bit bands, and the curve passes through band 63. On the same table this misses by at most 4.5 % (band 31), and by at most 2.3 % within six bands of band 18 once anchored to it. The bands that find_band measures check the model on every model bench run (band_model_error_pct).
