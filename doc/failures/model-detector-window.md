# Detector measured at the lock voltage only

## Seen

The model took the phase detector and pump (pd_gain, the reset widths that carry the net charge at zero error, and the sense decision) from one core_transfer run with the pump output held at the 5.1 GHz lock voltage. The cold starts at 4.0 and 6.3 GHz, whose loops rest elsewhere in the control window, reused it.

## Cause

The pump's balance moves with vctrl. At tt, with lz_pfd and lz_cp driven and loaded as in lz_core, the transfer gives:

| vctrl | gain | balance (divider lead) | sense decision (divider lead) |
|---|---|---|---|
| 0.200 V | 0.0574 fC/ps | −0.04 ps | −0.51 ps |
| 0.350 V | 0.0609 fC/ps | −0.63 ps | −0.51 ps |
| 0.500 V | 0.0623 fC/ps | −2.94 ps | −0.51 ps |

At tt a loop at the top of the window therefore rests 2.3 ps from one in its middle. The sense decision falls between the same two 0.5 ps sense steps at all three. At ff_cold the gain is 0.0725, 0.0775 and 0.0790 fC/ps and the balance −0.68, −0.65 and −2.74 ps at 0.200, 0.368 and 0.535 V, and at ss_hot 0.0465, 0.0496 and 0.0512 fC/ps with +0.19, −0.94 and −3.53 ps at 0.200, 0.333 and 0.465 V, so the balance moves by 2.1 to 3.7 ps across the window at every corner. (python3 -m lizendo.loop equations at each corner, at ff_cold and ss_hot without the sense steps, schematic.)

## Fix

from_benches measures the pump currents and the detector at the bottom, middle and top of the window, and lz_phase takes every detector field as the quadratic through its three points at V(vtune), held at the end values outside the window. One model run therefore carries the detector of each channel's own lock voltage, as a Poincaré sweep through all 25 channels needs, and the loop equations take the detector gain at each vtune from the same interpolation. A deck test locks the model at two vtunes of a detector whose up reset width grows across the window and finds the rest point of the interpolated width at each. The loop bench, which only starts the transistor deck at 5.1 GHz and compares the model with it, keeps the detector at the lock voltage.
