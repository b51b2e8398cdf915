# Lock run at tt too short for the transistor tail

## Seen

In the CI run of commit 0dfc7e4 (`signoff run`, bench loop at tt, full transistor deck, schematic) lock_error_ps was 2.10 against the row's 2 ps, so lock_tt and lock failed at tt. The run lasted 220 ns. The error averaged over each fractional period fell from 19.3 ps to −4.4 ps at about 80 ns and was still at −2.2 ps at the end, against a fitted final value of −0.60 ps with the model's slow time constant of 118 ns. step_agreement_pct was 3.9 %. A run of the same deck on the blocks before lz_vco's slow input (branch of the two-run form, before the merge) gave 1.36 ps, with the error turning at −3.4 ps.

## Cause

The run length is the shortest for which the model, started the same way, meets a lock error of 1.5 ps, which leaves 0.5 ps for the difference between model and transistors. The transistors turned about 1 ps further below their final value than before, and ended 0.6 ps further from it than the model (from the averaged errors of the two runs). Why the turn grew is not traced yet; the model and the transistors still agree within 3.9 % of the step.

## Fix

The full deck is sized for a model lock error of 1.2 ps (loop.FULL_DECK_TARGET_PS), which at tt gives 260 ns from the model's lock run of that CI run instead of 220 ns, about 260 CPU s more. The settling runs of the two-run form keep 1.5 ps, where the lock errors were 1.15 and 0.97 ps.
