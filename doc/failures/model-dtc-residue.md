# DTC residue with the worst mismatch seed

## Seen

The model bench now takes the segmented delay line of the lz_dtc mismatch seed with the largest INL at its corner (mismatch.dtc_seeds, fit_segmented_delay_line), and the fractional cold starts read the residue at the phase detector after calibration and after the code table (model/README.md, Cold start). At ff_cold, with seed 2 (INL 4.52 ps) and detector seed 4, the residue over the fractional period was:

| channel | after calibration | end of the run | G against the line's slope | G against the gain that fits the line |
|---|---|---|---|---|
| 5.1 GHz | 3.00 ps | 2.97 ps | −3.64 % | −1.11 % |
| 6.3 GHz | 2.14 ps | 2.14 ps | −4.79 % | −1.36 % |

Both miss the 2 ps that the loop's residue budget allows. Both channels locked after 21.89 µs. (Bench model at ff_cold on the tree of this change, model with lz_ctrl through d_cosim; the residues and the second G column were read from that run's records with model.residue_windows and model.fitted_gain, because the bench stopped later in the jitter estimate, doc/failures/model-jitter-ring-noise-stop.md.)

## Cause

One gain G gives codes on a straight line, and the seed's segment offsets and fine-bit errors stay in the delay at the codes a channel uses. On this seed the best single G leaves 2.46 ps peak to peak at 5.1 GHz and 2.10 ps at 6.3 GHz by calculation from the fitted line, so no G meets the budget there. The best G also lies 2.6 and 3.5 % below the gain of the line's overall slope, because the codes in use (0 to about 260) lie on the steeper part of the line, and the LMS settles near it, so a cold start judged against the overall slope printed no time.

## Fix

The cold start judges G against fitted_gain, the gain whose codes best give the fractional delays on the line at that channel, which on a straight line is the line's own ideal gain. The residue is cancelled by the code table of lz_ctrl, one code for each accumulator value adapted by sign-sign LMS, which is not in this tree yet, so the runs above show codes from G alone in both windows. The residue row (dtc_residue, at most 2 ps) stays failing until it is.
