# lz_pfd: the first cycle after preset runs wider

## Seen

In detector runs on the recorded core edges at tt, a cycle at 0.7 ps of error gave up and dn pulses of 19.99 and 20.76 ps when it was the first cycle after preset let go, and 19.53 and 20.33 ps when it followed a cycle at ±5 ps. Its charge moved by 0.0014 fC only, and the sense output of single-cycle runs at 0.2, 0.3, 0.4 and 0.5 ps matched the same errors later in a run.

## Cause

Not traced yet.

## Fix

core_transfer takes the reset widths from the later cycle nearest zero error, and the seeds from their sense cycle nearest zero. The charge cycles stay first after preset, and the sense search uses single-cycle runs.
