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
     - The filter was resized for 1.8 GHz/V with the pump at 50 µA (C1 1.55 pF, R2 3.75 kΩ, C2 47 pF, R3 3.7 kΩ, C3 0.39 pF). It was solved again for the measured detector and oscillator gains of the present ring, with R2 and R3 at 3.1 kΩ (W4).
     - Loop equations in lizendo/loopgain.py, the model lock run and the transistor lock run at tt.
   * - D3
     - lz_pfd and lz_mmd hold dynamic or bistable nodes, so the whole core has no DC operating point and a transistor deck cannot start from one.
     - minor
     - The transistor deck starts from zero with uic, with the filter nodes preset. The logic enters bias on enable alone, so the ring and divider start while preset still holds the PFD, and the start field releases it just before the first reference edge.
     - Transistor loop run at tt.

Findings on the calibration path
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - W1
     - The pump's noise was taken in an "on" state with both output switches on and both dummy switches off, so the dummy node floated, the replica amplifier ran open and 14.7 µA flowed into the held vctrl at ss_hot. The duty took the fitted reset_up, which absorbs idle charge, instead of the pulse width. The pump's share came out at 2.44 ps at ss_hot against 0.59 ps at tt.
     - serious
     - The pulse state holds pgate at its idle value and dummy at vctrl (bench/pump_pulse.sp), the replica amplifier counts only through its closed loop, and the pulse's noise is weighted by the measured dn width (doc/failures/pump-noise-state.md).
     - The noise deck prints the net current of each state and fails above 1 % of Icp: 0.013, 0.044 and 0.009 % at tt, ss_hot and ff_cold. The pump's share of the jitter estimate is 0.057, 0.065 and 0.050 ps (python3 -m lizendo.noise run at each corner, estimate from .noise).
   * - W2
     - The first ring drew 0.31 mW at tt and 0.20 mW at ss_hot, a tenth of its budget, and gave −74.6, −73.3 and −76.0 dBc/Hz at 1 MHz, so the ring alone gave 5.05 ps at ss_hot. Its two kick charges disagreed by 15 to 28 %. The band bits switched the bank through gates at the logic level, which moved the ring by −9986 MHz/V against the band drivers' supply.
     - serious
     - The ring, its V-to-I and its bank were scaled about ten times to the 3 mW budget (doc/failures/vco-ring-noise-power.md), the kicks alternate in sign at 0.75 fC (vco-kick-linearity.md), and each band bit passes two inverters on vdd inside lz_vco (vco-band-switch-logic-level.md). The band table, the loop equations and the filter were redone from the new ring's measured gain.
     - Bench vco at every corner: f_band_supply_mhz_per_v (row vco_band_supply) 1.16, −3.70 and 6.31 MHz/V, ring power 2.88, 2.23 and 4.01 mW. Bench model at every corner: ring_l_1mhz_dbc (row ring_phase_noise), ring_isf_linearity_pct (row ring_kick_linearity) and jitter_ps (row jitter), figures in the README.
   * - W3
     - lz_bias put vdd/5 across Rset, so Icp·R2 followed the supply: +1.16, −4.40 and +6.64 % at tt, ss_hot and ff_cold, the supply factor times the mirror error. nbias had no decoupling and moved by ±15 mV with every pump pulse.
     - serious
     - The reference across Rset is the gate voltage difference of an rvt and an slvt nmos at the same current (about 0.121 V), with a start-up device, and nbias has 1 pF (doc/failures/bias-supply-reference.md, pump-nbias-ripple.md). model.nominal takes Icp·R2 as constant.
     - Bench pump: icp_r2 at every corner (+0.40, −1.48 and +1.30 %), icp_r2_vdd_low and icp_r2_vdd_high at tt (−0.53 and +1.17 %), bias_startup, and nbias within 0.08 mV over the window. The planted fault pump_sink_ratio moves icp_r2 by about +99 % and is caught in `signoff run`. Temperature at tt by `python3 -m lizendo.pump temperature`: +0.83, +0.40 and −0.48 % at −40, 25 and 125 °C.
   * - W4
     - The lowest bandwidth of 3.33 MHz at ff_cold was traced to band 28 on the 6.2 GHz channel (N = 12.4) at the bottom of the window, where the first ring's gain was 0.66 GHz/V, not to band 32 at 0.85 GHz/V (doc/failures/model-bandwidth-ff-cold.md).
     - serious
     - The present ring's complementary V-to-I holds its gain at the window bottom at cold (doc/failures/vco-tuning-gain-cold.md), which moved the lowest bandwidth to 7.97 MHz (ss_hot) but the highest to 16.46 MHz at ff_cold (band 45, 4.6 GHz, window bottom, 2.80 GHz/V), because the detector gives 1.22 times Icp and the ring 2.09 GHz/V at the tt lock point against the 1.0 and 1.8 GHz/V the filter was sized for. The filter was solved again for the measured gains at a 6 MHz crossover, which moved R2 and R3 to 3.1 kΩ and left the capacitors (doc/failures/model-bandwidth-high-ff-cold.md).
     - Bench model at every corner prints the band, channel, vtune and gain of the lowest and highest bandwidth and the lowest margin (rows bandwidth_low, bandwidth_high, phase_margin): 8.37 to 10.38 MHz and 62.2° at tt, 6.33 to 9.15 MHz and 60.9° at ss_hot, 9.24 to 13.21 MHz and 62.3° at ff_cold (loop equations on the schematic block runs).
   * - W5
     - One coarse segment of lz_dtc is a single small driver, so 10 mV of threshold mismatch gave 8 to 15 ps of INL at ss_hot and 3 to 9 ps at tt, and the model judged G on a smooth line the circuit does not have.
     - serious
     - lz_ctrl keeps one DTC code for each accumulator value, seeded from G·(M−1−acc) when calibrate ends and adapted by sign-sign LMS on early, with acc = M−1 held at code 0, and reseeds on a channel change (doc/lz_ctrl.md). An entry whose ideal delay falls in a gap at a coarse boundary keeps reversing, so the table then lifts every code by 8, the anchor's too (doc/failures/model-dtc-residue-gap.md). The model bench takes the segmented delay line of the seed with the largest INL at its corner, and judges G against the gain that fits it.
     - Logic bench: a DTC with an 8 ps step at a segment boundary (cases table_step_*), gaps of 8 and 16 ps on codes in use (cases table_gap_*), the anchor, and a channel change reseeding (rows table_residue, table_settling, gain_fit). Bench model at every corner: residue at the phase detector after calibration with the worst DTC and detector seeds (row dtc_residue).
   * - W6
     - CI took 557 processor-minutes and 1 h 41 min on 8 cores, because the vco, model and loop benches each swept the band table with one start-up a point, the dtc and model benches both ran the delay line, and the loop bench repeated the model bench's block runs.
     - serious
     - Band and code tables step within one transient (bench/vco.sp, bench/dtc.sp), the detector replays recorded core edges (bench/pump_detector.sp), the loop bench runs only what its start and the model comparison need, and every bench prints the CPU seconds of its parts.
     - .ci/run on a clean clone of commit a68cc2c with an empty HOME: 90.4 processor-minutes and 34.5 minutes of wall time on 8 cores, with the model bench at 789, 760 and 910 CPU s, the vco bench at 136, 132 and 159 s and the loop bench at 1782 s at tt (README, Processor time). The vco decks load the ring with lz_mmd's input cell alone (doc/failures/vco-bench-cpu.md), the band curves take their ends from the band table and the loop bench finds its band by bisection (doc/failures/model-bench-cpu.md, loop-bench-cpu.md).
   * - W7
     - The detector and pump were measured at the 5.1 GHz lock voltage only, while the cold starts at 4.0 and 6.3 GHz rest elsewhere in the window, where the balance moves by 2.1 to 3.7 ps.
     - serious
     - The model bench measures the detector at the bottom, middle and top of the control window, and lz_phase interpolates every detector field in vtune (doc/failures/model-detector-window.md).
     - Bench model prints detector_gain and detector_balance at the three voltages at every corner. A deck test locks the model at two vtunes of a detector whose width grows across the window (tests/test_model.py).
   * - W8
     - The rows took each band's tuning gain at the window ends, while the gain peaks inside the window, so the largest bandwidth and the smallest margin were not computed.
     - serious
     - The loop equations take the cubic through each covering band's tuning points and the detector gain at the same vtune, and evaluate the loop at the local gain's extremes over the window (doc/failures/model-gain-window-ends.md).
     - Bench model prints the band, channel, vtune and gain of each extreme, and the same loops at the window ends alone (ends_ figures). tests/test_channels.py checks the extremes of a known cubic, with the detector gain at the same vtune.

Findings on hops, the slow input, the two-run form and the sweeps
------------------------------------------------------------------

The channel hops of lz_ctrl, the slow second tuning input (lz_track and the slow pair of lz_vco), the two-run form of the transistor lock and the sweeps in the model bench were reviewed in the same way, from the files, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - X1
     - lz_track resets vslow to vmid only while enable is low, and lz_ctrl leaves reset for bias on the first cycle that enable is set. Its reset takes 243 and 195 ns at ss_hot and 446 and 367 ns at ss_cold (doc/drift.md), so a boot that holds enable low for a few nanoseconds leaves vslow where the supply left it. From 0 V the ring at tt runs 13.7 % below its centre, which takes most of the 17.3 % downward reach against the 8.9 % that the cold end needs. The model's reset is ideal and never shows it.
     - serious
     - Not fixed yet. The reset should last through bias (512 cycles, 1.02 µs), from an lz_ctrl output of its own, rather than follow enable.
     - Not covered yet: listed in signoff/pending as slow_input_reset.
   * - X2
     - A hop picks its band with vslow held, and the integrator keeps most of its shift from channel to channel (its DC gain gm/gout is about 11), so a walk of hops in one direction adds up to half a band spacing a hop. A downward walk from 6.4 to 4.0 GHz at tt with 20 µs on each channel is estimated to reach vslow 123 mV above vmid, about 9 % of the frequency, leaving about 7 % of upward reach against the 9.7 % that the drift needs. This is an estimate from the band tables and the gains in doc/drift.md, not a run.
     - serious
     - Not fixed yet. vslow should be re-centred at a hop before its first count, which needs the reset of X1 and a longer settle before that count.
     - Not covered yet: the sweeps hold vslow at vdd/2 and the logic bench's drift cases make no hop. Listed in signoff/pending as slow_input_walk.
   * - X3
     - A fractional channel that locked with cal_fail passed the gap row as locked and was left out of the spur as not calibrated, so a channel left on the rescaled G's line could pass both rows.
     - serious
     - loop.spur_figures fails when a fractional channel locked without cal_done or with cal_fail. A channel that did not lock is still judged by the gap row.
     - tests/test_sweep.py, a locked channel without calibration in either direction must fail.
   * - X4
     - The dwell is a fixed count from the divide write. A hop over two bands with a second calibration window and the whole trim search locks about 8,962 cycles after its write, which leaves the code table no time to settle before the recorded 250 cycles of a 9,216-cycle dwell, so a channel that locked is judged as one that did not.
     - minor
     - None yet. The verdict gives the time from the write to locked and the cycles held in locked for every channel, so such a case can be told apart in the bench log.
     - Bench model at every corner (poincare_*_locked_max_us, poincare_*_held_min_cycles).
   * - X5
     - doc/sweeps.md and model/README.md gave the 8,192-cycle dwell and the hop counts of the longer trim after the dwell and the trim search had changed.
     - minor
     - Both documents give the present dwell and the figures of the CI run.
     - doc/sweeps.md against the printed poincare_dwell_cycles and poincare_integer_dwell_cycles.
   * - X6
     - The sweeps cost about 720 CPU s a direction at tt against the 600 s planned, and the two-run form about 1,000 CPU s a corner, which with the rest of CI was estimated at about 188 processor-minutes of the 200.
     - minor
     - None. The processor time of the whole run is measured and recorded.
     - .ci/run on a clean clone, with bench_cpu_s of every bench at every corner (README).
   * - X7
     - The hold step of bench/vco_track_step.sp moves vslow only a few millivolts from vmid, so it does not show the droop at the ends of the slow range, where the hold leakage is 408 pA at ss_hot and 671 pA at ff_hot_low (26 and 65 µV/µs on 15.6 and 10.4 pF).
     - note
     - None yet.
     - Not covered: a hold step from vslow at 0.1 V and vdd − 0.1 V is not run.
   * - X8
     - doc/drift.md gave the slow zero as 110 to 200 times below the crossover, where its own table gives 141 to 262.
     - note
     - Corrected.
     - none
   * - X9
     - doc/lz_ctrl.md set the code limit below ss_hot's largest code, which clamps the codes that ff_cold uses on its lower channels and ends calibration in cal_fail.
     - serious
     - The limit stays at its reset value of 511 on every part.
     - Not run.
