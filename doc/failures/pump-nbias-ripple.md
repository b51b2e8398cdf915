# lz_cp: nbias moved with every pump pulse

## Seen

In the tt lock run nbias, which had no decoupling, jumped by ±15 mV during every pump pulse. In the pump bench at tt, where each side is switched to the output for 250 ps, nbias swung by 15.2 mV peak to peak at the bottom of the control window and 26.5 mV at the top.

## Cause

nbias was held only by the diode of the pump's unit device, about 3 kΩ at tt, and the gates it feeds, so the charge that switching the sink couples into it moves it freely. The coupling path was not traced further.

## Fix

lz_bias decouples nbias with 1 pF. The same pump bench run swings by 0.03 to 0.05 mV over the window at tt, and by at most 0.08 mV at the corners and crossings, while the averaged up and down currents moved by under 0.01 µA. With 1 pF the diode sets a time constant of about 3 ns, and the bias still settles within 77 ns of enable at ss_hot, the slowest corner.
