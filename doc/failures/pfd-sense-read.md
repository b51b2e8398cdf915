# lz_pfd: sense decision late by 0.65 ps

## Seen

At tt and ss_hot the sense output flipped at +0.65 ps of phase error (div behind ref_d), so the offset between the decision point and the balance point of the pump was 0.9 ps at tt.

## Cause

The read flop was clocked four short inverters after ref_d. Near zero error the arbiter had not resolved by then, and its ref side was still high, which reads as early.

## Fix

The two middle inverters of the read clock are 160 nm long, which gives the arbiter more time to resolve. In a run with 0.1 ps steps at tt the decision moved to between -0.1 and 0 ps.
