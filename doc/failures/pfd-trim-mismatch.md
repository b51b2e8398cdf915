# lz_pfd: sense trim line too sensitive to threshold mismatch

## Seen

An earlier sense trim put a two-stage line with nmos varactors (one fin for the lsb) on the ref side only, with a copy held at code 16 on the div side, and its range was 5.1 to 5.6 ps each side at tt. Six seeds of 10 mV threshold mismatch on lz_pfd and lz_cp at tt (core_transfer, sense steps from -2.75 to 2.75 ps) gave offsets from the balance point to the decision of 0.87, -1.16, 0.81, -0.33 and -0.77 ps. Seed 2 put the decision beyond -3 ps, outside the steps. In the kit-inverter trim testbench the same seed moved the skew between the two lines by 3.1 ps.

## Cause

The line delayed each edge by about 30 ps, and that delay follows the threshold of each stage device. With one device at +10 mV at a time, the skew moved by 0.57 ps (stacked pull-down of the first stage), 0.42 ps (pull-up of the second stage) and 0.45 ps (the same device on the div side). Seed 2 drew -24 mV on that div device and shifts of the same sign on three more, so they added up.

## Fix

Both sides now carry switched varactors. A trim bit turns its varactor on the ref side and off on the div side, so the two lines share the range and the fixed delay of each falls to 18 ps for a range of 8 to 8.6 ps each side. The first stage is a plain inverter with an slvt pull-down, the second stage has an slvt pull-up, and the lsb has two fins. The same single-device test gave 0.31, 0.25 and 0.08 ps (msb varactor) for 10 mV. Six seeds at tt gave offsets of 0.29, -0.77, -0.15, 0.71, -0.13 and -0.31 ps, a sigma of 0.51 ps. `mismatch_offsets` now repeats a seed with the steps moved onto a decision that falls outside them.
