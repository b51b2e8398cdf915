Design review
=============

The plan was reviewed against the specification before design work started, by working concrete cases through it. Each finding below changed the plan. The right-hand column names the test or run that covers the case in the project, or says plainly that nothing covers it yet.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The code round(G·acc) delayed the reference further when the divider edge was already early, so the phase detector saw twice the uncorrected fractional error and the LMS railed.
     - serious
     - The code is round(G·(M−1−acc)), loaded on the falling reference edge one cycle ahead of the edge it corrects.
     - Logic bench checks the code slope and the edge alignment on several channels. Model run at 5.1 GHz with the LMS off and nominal G, against the same run with the code forced to 0 (bench loop log). The ten-cycle check on transistors includes the correction sign.
   * - R2
     - On integer channels the regressor never changes sign, so G walked to a limit and cal_fail was set on a good part.
     - serious
     - Calibrate is skipped when K = 0, zero regressors are skipped, G is rescaled by the ratio of divide ratios on a channel change.
     - Logic bench: cold starts on the five integer channels keep G at the start gain and skip calibrate, and the change from 5.0 to 5.1 GHz rescales G by 50/51 and calibrates (cases integer_5000, integer_to_5100). Bench model at every corner: the cold start at 4.0 GHz keeps G at its start word and locks after 10.5 to 11.0 µs. make poincare at tt (doc/sweeps.md): every change between the 25 channels, integer ones included, relocks in both directions without cal_fail.
   * - R3
     - A 2 ps pump offset and 1 ps rms at the sense flop stall the sign-sign LMS 3 to 8 % from the ideal gain at 6.4 GHz.
     - serious
     - Offset between the pump's balance point and the sense flop's decision point under 1 ps with 3σ of mismatch. Cold start judged against the ideal gain.
     - Bench model at every corner: five seeds of lz_pfd and lz_cp mismatch (worst offsets +0.91, −2.81 and +0.84 ps), and cold starts with the worst seed at 4.0, 5.1 and 6.3 GHz from 10 % below the ideal gain, which end with G within −1.15 % of the ideal gain of the measured delay line at worst (row cold_start). The 6.4 GHz case from 3 % off is not run.
   * - R4
     - A plain binary band search could end a full spacing from the target, out of reach of a band that tunes 1.25 spacings, and acquire had no exit.
     - serious
     - One more count keeps the nearer of the last two bands, longer last counts, 1.6 spacings a band, acquire times out and tries the neighbour once.
     - Logic bench: band tables shifted so the target sits at 0.1, 0.5 and 0.9 of a spacing end on the nearer band and lock (cases band_target_*). An unreachable target tries the neighbour once and sets lock_fail (cases lock_fail_no_band, lock_fail_neighbour).
   * - R5
     - A beta multiplier holds gm·R, so Icp·R2 moved ×1.34 hot and ×0.78 cold, pushing margin to 41° and bandwidth to 18 MHz at ss_hot.
     - serious
     - Pump current from a fraction of vdd across a resistor of R2's type, C2/C1 about 30, ripple pole at 20 to 25 times crossover, margins computed with the sampling delay.
     - Bench pump prints Icp·R2 at the loop's code against the design product at every corner (row icp_r2: +1.16, −4.40 and +6.64 %, so it misses at ff_cold). Bench model prints bandwidth and margin over all 25 channels, in the lowest and highest covering band at both window ends, with the sampling delay (rows bandwidth_low, bandwidth_high, phase_margin; bandwidth_low misses at ff_cold).
   * - R6
     - A 20-cycle window moves only about 1 ps while the type-II tail still drifts, so a run cut off early could pass, and full runs would not fit 30 minutes.
     - serious
     - Filter nodes preset to the model's lock voltages, 20 ps phase error, run length from the model's settling time, lock error against a fitted final value, cpu_s printed.
     - tests/test_lock.py: a tail cut off at 250 ns fails the lock measurement. Bench loop prints cpu_s.
   * - R7
     - The sequencer spent about 1 µs in bias and band with preset high before the loop closed, too long for a transistor run.
     - serious
     - A start field enters acquire or locked directly with band, acc and G loaded from registers.
     - Logic bench start case. The transistor loop log shows pump pulses in the first reference cycle.
   * - R8
     - At ss_hot the DTC range approaches 1 ns, so a railed G could rewrite the code while an edge is still in the chain.
     - minor
     - The DTC bench prints the largest code that leaves within 0.85 ns, and the logic clamps the code below it.
     - Bench dtc prints max_code_085. Logic bench checks the clamp.
   * - R9
     - A 5-bit bank spanning at most 3× left too little for the corner spread, missing 4.0 GHz at ff_cold or 6.4 GHz at ss_hot.
     - serious
     - 6-bit bank spanning at least 1.6 times the corner spread.
     - Bench vco at the three corners. The crossings were run on single blocks only (doc/crossings.md); the recorded run of every bench at the crossings is not built.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - After lock at a frozen band, a temperature sweep from −40 to 125 °C or a 5 % supply move exceeds the ±1.8 % that the control window can correct, so vctrl rails and the band search restarts.
     - serious
     - A slow second tuning input that recentres vctrl while locked. Not built yet.
     - Not covered yet. Listed in signoff/pending.
   * - S2
     - With 10 mV threshold sigma, pump mismatch moves the balance point several ps, far beyond the 1 ps the LMS needs.
     - serious
     - lz_pfd delays ref and div on their way to the sense arbiter through binary-weighted varactor loads, set by trim[4:0] from lz_ctrl so that a larger code delays ref against div. lz_ctrl finds the code by successive approximation, once after acquire and again after cal_done with the residue cancelled.
     - Bench model prints the step per code and the decision at the code nearest the balance point at every corner (rows sense_trim_step, sense_trim_monotonic and sense_trim_residual; +0.02, −0.14 and −0.16 ps), and moves the cold starts onto the worst of five seeded mismatch runs of lz_pfd and lz_cp, whose trim settles on codes 14, 20 to 21 and 14. The range is −8.6 to +8.0 ps at tt, against an untrimmed offset of −0.12 ps (tt) to −2.2 ps (ss_hot) plus 3σ of 1.5 ps from six seeded runs of lz_pfd and lz_cp at tt (pump.mismatch_offsets, outside CI; doc/failures/pfd-trim-mismatch.md). Logic bench: the trim search centres the sense flop of the behavioural loop at every corner's table, and a stuck sense flop ends in cal_fail.
   * - S3
     - A channel write while locked has no state transition, so the loop can settle outside the control window or set loss_of_lock.
     - serious
     - A write to the divide register while running rescales G by P_old/P_new (P = N·M + K) and re-enters band without setting loss_of_lock.
     - Logic bench: changes 5.1 to 5.7 to 5.214 GHz (M = 7) relock without loss_of_lock with G rescaled (cases change_*).
   * - S4
     - On an integer channel the LMS in locked sees a constant regressor and constant early, so G ramps to a limit.
     - serious
     - G is frozen in every state while K = 0.
     - Logic bench: every integer cold start and the dwell on 5.0 GHz keep G exactly at the start gain while the LMS runs in locked on fractional channels.

Findings on the first transistor loop
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - The tt loop rested with div about 7 ps ahead of ref_d, where the net filter charge per cycle crossed zero, while the phase detector testbench balanced near zero and the model rested elsewhere. The run also started away from its lock charge, so its tail was still drifting when it ended.
     - serious
     - lz_pfd buffers both inputs through the same two stages, with a gate load on the ref side for the slower edge of div from lz_mmd, and the upb pull-down cancels the pump's charge at 50 µA (doc/failures/pfd-rest-point.md). The model takes its detector gain and its charge at zero error from core_transfer, which drives the detector as lz_core does. The loop bench moves the model's centre frequency to the ring's frequency in the core and offsets the start voltages by the pull of preset (doc/failures/loop-start-voltages.md).
     - Bench loop prints charge_balance_ps and charge_slope_fc_per_ps from the net charge of every cycle after 40 ns, tail_charge_fc over the last 20 cycles, and detector_balance_ps from core_transfer. At tt the loop rests at −0.86 ps against −0.37 ps for the detector and −0.40 ps for the model, and lock_tt is met at 0.52 ps on a 180 ns run whose last cycles gain 0.05 fC each. tests/test_lock.py covers the charge measurements and the run length.
   * - V2
     - The DTC code changed 20 to 30 ps after ref fell while the falling edge was still in the chain, so a false ref_d edge refired the up flop. The dtc bench changed its code at a time the loop never uses, and the loop bench dropped false edges.
     - serious
     - lz_dtc latches every code bit while the input and output are both low, so a new code reaches the loads only with the chain idle. The dtc bench runs at 2 ns, 50 % duty, with the code changed 25 ps after the falling input edge. A false edge in either bench withholds the delay and lock figures.
     - Bench dtc prints false_edges (row dtc_false_edges) at every corner. Bench loop prints false_refd_edges (row loop_false_edges). tests/test_dtc.py counts a known glitch.
   * - V3
     - The ring's floor current device takes its gate from enable, a logic level, so a difference between the supplies moves the frequency.
     - serious
     - Nfix takes its gate from vdd, and two inverters on vdd bring enable to vdd levels before it switches Nen and the hold devices, so enable only switches (doc/failures/vco-floor-current-enable.md).
     - Bench vco drives enable from a kit cell on its own supply, steps that supply by ±10 mV and prints f_enable_supply_mhz_per_v (row vco_enable_supply): 0.94, 1.34 and −0.02 MHz/V at tt, ss_hot and ff_cold against 7354 MHz/V before the fix, beside an oscillator gain of about 2 GHz/V. The band bits have the same fault, −9986 MHz/V, not fixed (signoff/pending, vco_band_supply).
   * - V4
     - The model and the loop equations took the pump current as the detector gain, while the detector delivers more per picosecond, and the equations took each band's chord slope.
     - serious
     - The model has pd_gain, the growth of the pulse-width difference per unit of error, from core_transfer. The loop equations take the detector gain and each band's slope at both ends of the window, from a cubic through four points of the window.
     - tests/test_channels.py (a band with a known cubic whose chord differs from its end slopes), tests/test_model.py (offset scaled by pd_gain, loop equations with the detector gain). The model's detector gain against a transistor transfer within 5 % is not run as a separate check, because pd_gain is set from that transfer.
   * - V5
     - lz_ctrl reset the pump code to 100 µA while the filter is sized for 50 µA.
     - serious
     - The reset pump code is 0 (50 µA).
     - Logic bench checks that the reset code gives the filter's design current.
   * - V6
     - pump.py took R2 as 5.5 kΩ, lz_lf commented a wrong preset load, three oscillator gains disagreed, and early settles after ref_d for an LMS clocked on ref.
     - minor
     - pump.py takes R2 from the filter, the comment was corrected, and bench loop prints one gain, kvco_lock_ghz_per_v, at the lock point. The LMS pairs early with the regressor that produced it.
     - Bench loop figure. The LMS samples early at the rising edge after the cycle and pairs it with the regressor piped one edge. Logic bench: convergence from 10 % below and above the ideal gain at 5.2 and 5.3 GHz (cases lms_pairing_*), and the planted fault lms_regressor_sign (tests/faults) turns 131 checks into failures.
   * - V7
     - The README's test command failed on a fresh clone without pytest and scipy.
     - serious
     - `make test` and `make lock` build the Python environment in build/venv from requirements.txt and the model before they run.
     - .ci/run calls `make test` on a clean clone.

Findings during block design
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - At ss_hot the falling edge of ref needs up to 0.85 ns to leave the DTC, so a code loaded on that edge switches capacitors onto chain nodes that are still high, and ref_d shows a false 26 ps pulse.
     - serious
     - lz_dtc latches the code while its input and output are both low (V2).
     - Bench dtc at the loop's timing prints false_edges at every corner (row dtc_false_edges).
   * - D2
     - The oscillator gain came out at about 2 GHz/V at 5.1 GHz, not the 0.6 GHz/V of the plan, because each band must tune 1.6 spacings at the widest spacing of a 4.6× bank.
     - minor
     - The filter was resized for 1.8 GHz/V with the pump at 50 µA (C1 1.55 pF, R2 3.75 kΩ, C2 47 pF, R3 3.7 kΩ, C3 0.39 pF).
     - Loop equations in lizendo/loopgain.py, the model lock run and the transistor lock run at tt.
   * - D3
     - lz_pfd and lz_mmd hold dynamic or bistable nodes, so the whole core has no DC operating point and a transistor deck cannot start from one.
     - minor
     - The transistor deck starts from zero with uic, with the filter nodes preset. The logic enters bias on enable alone, so the ring and divider start while preset still holds the PFD, and the start field releases it just before the first reference edge.
     - Transistor loop run at tt.
