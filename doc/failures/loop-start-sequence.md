# Transistor loop could not start from an operating point

## Seen

The operating point of the whole core failed to converge, and with uic the divider's first edge came 0.24 ns after enable, earlier than the 0.38 ns the reference needs to cross the DTC.

## Cause

lz_pfd and lz_mmd hold dynamic and bistable nodes, so the core has no DC solution. Under uic the divider starts in an arbitrary state. XSPICE d_source also drops events in the first 0.2 ns of a run, so the logic could not be booted earlier.

## Fix

The deck boots the logic on a fast clock from 0.3 ns. Enable alone takes lz_ctrl into bias, which powers the ring with preset high, so the divider's first edge passes while the PFD is held. The start write at 1.5 ns releases preset, and the reference is placed so that ref_d follows the next divider edge by 20 ps. A pre-run of the same deck finds that edge.
