# noise estimate: no operating point at one frozen phase at ff_cold

## Seen

The ring noise estimate at ff_cold stopped at the sixth of its eight frozen points with "DC solution failed" before its first .noise run; every node of the enable driver read nan (bench/ring_noise.sp, band 43 at 0.377 V, with n1, n2 and n3 held at 0.309, 0.075 and 0.696 V). The other points and every point at tt and ss_hot converged.

## Cause

Not traced yet beyond the first Newton iterations: the nan appears before ngspice reports any gmin or source stepping, as in the other nan stops at cold (vco-cold-time-step.md).

## Fix

bench/ring_noise.sp sets noopiter, so the operating point starts from gmin stepping. With it every frozen point of the tt, ss_hot and ff_cold runs converged (operating point runs of the 22 saved decks); rshunt = 1e12 also worked, but adds an element to every node.

noopiter alone did not hold. A later scan of 64 phases at ff_cold found phases with no operating point and one with a spurious one, and the deck now also sets rshunt = 1e10, tries several Newton paths and checks every node against the rails (model-jitter-ring-noise-stop.md).
