# lz_bias: no operating point with the pump at ss_cold

## Seen

With the new reference and an slvt pmos mirror, the operating point of lz_bias with lz_cp failed at ss_cold ("Transient op failed", every node nan). 14 of 63 operating points (seven corners and crossings, codes 0, 2 and 3, the bottom, middle and top of the control window) failed. With every node of both blocks given its exact value as a nodeset, Newton converged in one step, and with the pump's code nodes left at zero it failed again. Each block alone converged.

## Cause

Not traced yet. Which devices took part changed from run to run: removing any one of five unrelated devices of lz_cp let the operating point converge.

## Fix

The mirror devices are rvt, and every deck that solves an operating point sets nodesets for the code nodes of lz_cp (icp0, icp1, their complements and the gates of the off units). All 63 operating points then converged. The parked bias leaves the pump's nodes floating, and that operating point still failed at ss_cold and at tt at −40 °C, so the start-up run starts from zero volts with the mirror gate at the supply and enable low instead. At a 0.5 ns step ceiling that run stopped with a time step too small at tt at −40 °C (trap) and at ff_cold (gear); at 0.1 ns it ran at the three corners, the four crossings and tt at −40 and 125 °C with both methods, and it uses gear.
