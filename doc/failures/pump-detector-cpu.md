# Detector runs of the model bench over their processor time

## Seen

The model bench spent about 2,500 CPU s a corner on pump.pump_currents, core_transfer, trim_skews and mismatch_offsets. Timed one at a time at tt on the tree before this change, core_transfer took 599 s, trim_skews 138 s and the calibration that the seeds share 75 s, and a seed about 440 s.

## Cause

Every detector run carried lz_dtc and lz_mmd, about 600 devices with the divider clocked at ten times the reference, at a 1 ps step ceiling, so a nanosecond cost about 14 s. Each run restarted the divider from zero and spent 1.2 periods before its first cycle, core_transfer made four such runs of three cycles and its own calibration, and each seed ran nine cycles.

## Fix

Mismatch in lz_pfd and lz_cp and the pump's output voltage do not move the edges that lz_dtc and lz_mmd deliver. core_edges records them once a corner, in one core run of 2.8 ns at a 1 ps ceiling (a 2 ps ceiling changed the ref_d edge by 43 mV). bench/pump_detector.sp replays them into lz_pfd, lz_cp and lz_bias through 50 Ω, with a step set by the truncation error at trtol 0.1 and reltol 1e-4 up to 30 ps. On the previous netlist at tt the replay at a 1 ps ceiling gave 0.0608 fC/ps, a balance of 0.634 ps, −0.0402 fC at zero error, widths of 18.88 and 20.90 ps and a decision of 0.525 ps, against 0.0609, 0.627, −0.0398, 18.87, 20.89 and 0.507 from the core runs, and the step control changed the charges by under 0.002 fC and the widths by under 0.05 ps against a 0.5 ps ceiling. One run holds both charge errors (a 5 ps error leaves the next cycle's charge within 0.003 fC of its own run's) and three sense cycles, and the decision is found by a search of single-cycle runs (next_sense). The seeds take the same edges, one run with the charge cycle and three sense cycles, and the search. The trim run uses the same step control (0.53 to 0.56 ps steps at tt, within 0.02 ps of a 2 ps ceiling).

Three attempts at a cheaper step control failed: a fixed 5 ps ceiling moved the pulse widths by 0.8 ps, ceilings of 10 to 20 ps at looser tolerances stopped with a time step too small, and a behavioural source in place of the replayed pwl (no breakpoints) moved the sense flip and stopped once. Forced breakpoints every picosecond around the edges took more steps than a fixed 1 ps ceiling.

`python3 -m lizendo.pump detector --corner CORNER` runs the set as the model bench calls it, with two workers: pump_currents at the three window voltages, detector_window, trim_skews at vmid and five seeds on the window's edges. Its CPU time follows the load of the machine, because a run that shares it with other simulations takes up to twice as long. Two runs of the same set:

| part | tt | ss_hot | ff_cold |
|---|---|---|---|
| pump_currents | 2.2 / 4.3 s | 1.9 / 3.1 s | 2.3 / 3.1 s |
| detector_window, with the recording | 63.0 / 110.6 s | 69.5 / 113.4 s | 69.3 / 84.5 s |
| trim_skews | 44.2 / 56.0 s | 41.2 / 49.3 s | 50.1 / 61.6 s |
| mismatch_offsets, five seeds | 45.7 / 80.8 s | 52.8 / 63.2 s | 49.9 / 61.3 s |
| total | 155.0 / 251.7 s | 165.3 / 228.9 s | 171.5 / 210.4 s |

The first run went at a load of about 4.5 on the 8 cores, the second at about 6 to 7.
