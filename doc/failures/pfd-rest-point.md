# lz_pfd: loop rest point away from zero error

## Seen

The transistor loop at 5.1 GHz (tt, pump code 0) rested where div led ref_d by about 7.2 ps, with +0.38 fC a cycle entering the filter at zero error, while the phase detector testbench balanced near zero.

The core transfer (`core_transfer` in lizendo/pump.py) drives the detector as lz_core does: ref_d from lz_dtc behind the 50 ohm source and the kit buffers, div from lz_mmd dividing a 5.0 GHz clock by 10, div and early loaded by the logic's kit inverters, the pump output held at 0.35 V. At tt and code 0 it gave the figures below (a positive error is div behind ref_d).

| design | corner | gain (fC/ps) | charge at zero error (fC) | balance (ps) | sense decision (ps) |
|---|---|---|---|---|---|
| before | tt | 0.0578 | +0.376 | -6.43 | between -8.0 and -3.0 |

## Cause

Leakage is not the cause. With both switches idle and the output at 0.35 V the pump sinks 8.4 pA (1.9 pA at 0.20 V, 31 pA at 0.50 V), mostly the gate-induced drain leakage of the nmos output switch (6.7 pA), which is 17 zC a cycle.

Two effects add up.

1. In the core, div rises in 20 to 23 ps (10 to 90 %) from the 2n/3p output inverter of lz_mmd, which also drives the retiming flops and the logic input, while ref_d rises in 4 to 7 ps. A stage reaches its trip point later after a slow input edge, so at zero error the dn flop fired 4.4 ps after the up flop. A minimum inverter alone shows the same: 4.8 ps more delay after a 20 ps edge than after a 4 ps edge at tt, 4.8 ps at ss_hot and 4.4 ps at ff_cold. Buffering the inputs with minimum inverters that trip within 10 mV of vdd/2 therefore did not help (balance -6.63 ps). With kit inverters on both inputs the two edges are alike, which is why that testbench balanced.
2. At 50 µA the pump itself leaves +0.117 fC at zero error (-1.9 ps) with kit-inverter drive, against +0.03 fC (-0.26 ps) at 100 µA, where the switch skew of lz_pfd had been set. The up pair breaks before it makes: when up turns on, its dummy-side twin is off first and the source node rises from 0.41 V to 0.65 V. That charge goes to the output and does not scale with the current.

## Fix

Both inputs of lz_pfd pass through the same two inverters, and the flops, the arbiter and the read clock take the buffered edges. A dummy gate load on the first ref stage delays ref by the extra edge time of div. Because it is a gate load, it follows the corners as the edge delay does, and refb and divb keep equal edges, so the sense decision stays with the balance. The upb pull-down is 2 fins (was 3), which cancels the pump's charge at 50 µA instead of 100 µA.

With the fix the core transfer gives:

| corner | gain (fC/ps) | charge at zero error (fC) | balance (ps) | sense decision (ps) | up, dn width near zero error (ps) |
|---|---|---|---|---|---|
| tt | 0.0598 | -0.018 | +0.27 | -0.01 | 19.1, 20.7 |
| ss_hot | 0.0486 | -0.027 | +0.48 | -1.00 | 28.3, 29.2 |
| ff_cold | 0.0760 | -0.026 | +0.35 | +0.51 | 13.8, 15.9 |

The compensation is set for the div edge of lz_mmd as it is. A stronger div driver in lz_mmd would remove the cause, and the dummy gate would then have to go. The kit-inverter testbench (pfd_transfer) drives both inputs with equal edges, so it no longer stands for the loop, and the model must take its detector gain and rest point from core_transfer.

At ss_hot the sense decision sits 1.5 ps below the balance, against 1 ps. Not traced yet. At ff_cold the up pulse near zero error is 13.8 ps, below the 15 ps floor (14.6 ps before). The pulse spread between ss_hot and ff_cold is about 1.95, so the 15 to 30 ps window holds both ends only with no skew between up and dn. Not traced further yet.
