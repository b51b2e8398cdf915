# lz_cp: noise taken in a state the pump never reaches

## Seen

The pump's noise "on" state in bench/pump_noise.sp had both output switches on and both dummy switches off. The dummy node floated, the replica amplifier ran open, and 14.7 µA, 30 % of Icp, flowed into the held vctrl at ss_hot. The off dummy switches then gave 4.6 and 4.3 nA/√Hz at 10 kHz, and weighted by the duty of the fitted reset_up this made the pump's share of the jitter estimate 2.44 ps at ss_hot, against 0.59 ps at tt.

## Cause

During a reset pulse of about 20 ps pgate sits on its 5 pF capacitor and the dummy node on its own, so the operating point with the amplifier open is no state of the loop. reset_up is fitted to the charge at zero error and absorbs the idle charge, so it is no pulse width.

## Fix

The idle deck runs the closed replica loop with a probe copy of lz_cp that meters the currents of the two dummy switches. A pulse steers those currents to vctrl, so the noise of their difference, plus the pump's output conductance times the noise between dummy and vctrl (the amplifier through its closed loop), is the pulse's noise current. bench/pump_pulse.sp holds pgate at its idle value and dummy at vctrl with both output switches on, and its net current must stay within 1 % of Icp: 6.6, 18.1 and 5.8 nA (0.013, 0.044 and 0.009 %) at tt, ss_hot and ff_cold at the lock voltage, the output conductance of 21 to 25 µS times the amplifier's offset of 0.23 to 0.83 mV. The pulse's noise reaches the output for the measured dn width, slow noise at the square of the duty and the noise that changes within a pulse at the duty times its mean over the pulse's window, which extends the sweep to 100 GHz. The replica loop cancels the source and sink flicker, and the white noise above its bandwidth, 4 pA/√Hz at ss_hot, sets the share.

| corner (`python3 -m lizendo.noise run`, an estimate from .noise) | pump | bias | filter | ring | total |
|---|---|---|---|---|---|
| tt | 0.057 ps | 0.009 ps | 0.40 ps | 3.78 ps | 3.80 ps |
| ss_hot | 0.065 ps | 0.009 ps | 0.53 ps | 5.05 ps | 5.08 ps |
| ff_cold | 0.050 ps | 0.010 ps | 0.31 ps | 2.90 ps | 2.92 ps |
