# lz_track: output conductance sets a static offset of vctrl

## Seen

With vctrl at vmid the output current of lz_track changes from +28.5 nA with vslow at 0.1 V to −35.9 nA at 0.6 V (operating points at tt, bench/vco_track.sp, schematic), against a transconductance of 1.43 µS. The loop therefore settles vctrl about 20 mV below vmid when the slow input sits at its bottom and 25 mV above when it sits at its top, so the integrator leaks with a dc gain of about 11.

## Cause

The output devices of the mirrors (npo and nno) run at 0.2 µA with 0.1 to 0.5 V across them. Making every mirror device 320 nm long instead of 80 nm changed the output conductance by less than 1 % (129 nS against 128 nS), so the channel length is not what sets it in these models. Not traced further.

## Fix

None in the circuit. A cascode does not fit the 0.1 V to vdd − 0.1 V range of vslow at 0.665 V. The offset stays well inside the ±150 mV of the control window, and the model takes the measured output conductance into its integrator, so drift_vctrl_max_mv includes it.
