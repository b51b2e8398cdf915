# lz_ctrl

lz_ctrl is the synthesisable SystemVerilog controller of Lizendo. It is clocked by the 500 MHz reference and contains the register block, the start-up sequencer, the band search by frequency count, the sense-flop trim search, the sign-sign LMS that calibrates the DTC gain G, the code table that keeps one DTC code for each accumulator value in lock, the lock monitor, and the first-order accumulator that drives the divider's modsel and the DTC code. Registers, the state, G, the table and every sequencer counter are held in flops on the rising edge of clk. The accumulator, modsel, the DTC code and the trim are held in flops on the falling edge, so a new code, modsel and trim are settled half a reference period before the rising edge that uses them. The frequency count runs in the div domain. rst_n is an asynchronous active-low reset, and every output is known while it is asserted.

## Ports

| port | direction | width | meaning |
|---|---|---|---|
| clk | in | 1 | 500 MHz reference |
| rst_n | in | 1 | asynchronous reset, active low |
| addr | in | 4 | register address |
| wdata | in | 16 | write data |
| write | in | 1 | write strobe, sampled on the rising edge of clk |
| rdata | out | 16 | read data, combinational from addr |
| early | in | 1 | sense flop of the PFD, high when div leads ref_d |
| div | in | 1 | divider output, clocks the frequency counter on its rising edge |
| enable | out | 1 | powers bias and ring |
| preset | out | 1 | holds the filter at vmid and the PFD in reset |
| band | out | 6 | VCO band code, a larger code adds capacitance |
| modsel | out | 3 | divide ratio minus 8 |
| dtc | out | 9 | DTC code |
| icp | out | 2 | pump current, (2 + icp) times 25 µA |
| trim | out | 5 | sense-flop trim of lz_pfd, 16 is the untrimmed centre |

A larger trim code delays the sense flop's copy of ref_d against div, so early is high more often. The trim follows the search on the next falling edge, and while the code table runs it steps between the two edges of the table's zone.

## Registers

A register is written on the rising edge of clk when write is high. rdata follows addr without a clock. Addresses 14 and 15 read 0 and ignore writes, and the read-only registers and fields ignore writes.

| address | name | bits | field | access | reset |
|---|---|---|---|---|---|
| 0 | control | 0 | enable | read, write | 0 |
| | | 1 | start (reads 0) | write | 0 |
| | | 3:2 | start_state (0 full sequence, 1 acquire, 2 locked) | read, write | 0 |
| | | 4 | lms_enable | read, write | 0 |
| | | 5 | band_manual | read, write | 0 |
| 1 | divide | 3:0 | nint (N) | read, write | 10 |
| | | 7:4 | frac (K) | read, write | 1 |
| | | 12:8 | modulus (M) | read, write | 5 |
| 2 | band | 5:0 | manual band on write, band in use on read | read, write | 32 |
| 3 | pump | 1:0 | icp | read, write | 0 |
| 4 | lms | 2:0 | mu | read, write | 2 |
| 5 | status | 0 | locked | read | 0 |
| | | 1 | loss_of_lock | read | 0 |
| | | 2 | cal_done | read | 0 |
| | | 3 | cal_fail | read | 0 |
| | | 4 | lock_fail | read | 0 |
| | | 5 | refused | read | 0 |
| | | 6 | trim_done | read | 0 |
| | | 10:8 | state | read | 0 |
| 6 | gain | 15:0 | G | read | 0 |
| 7 | count | 11:0 | last frequency count | read | 0 |
| 8 | start gain | 15:0 | G loaded at a cold start or by the start field | read, write | 0 |
| 9 | code limit | 8:0 | largest DTC code allowed | read, write | 511 |
| 10 | start acc | 3:0 | acc loaded by the start field | read, write | 0 |
| 11 | trim | 4:0 | start trim on write, trim in use on read | read, write | 16 |
| 12 | table | 0 | table_enable | read, write | 1 |
| | | 7:4 | trim step taken for the zone width, in 1/16 ps (0 counts as 1) | read, write | 8 |
| | | 10:8 | zone width in trim steps | read | 1 |
| | | 15:11 | zone trim, the trim code at the zone's upper edge | read | 16 |
| 13 | entry | 15:12 | entry selected by a write of bits 3:0 | read, write | 0 |
| | | 11:0 | offset of the selected entry in DTC steps, two's complement | read | 0 |

G is unsigned with 8 fractional bits, in DTC steps per accumulator unit. The code limit must be set below the largest code that the dtc bench reports at ss_hot, and the reset value of 511 applies no clamp. The pump reset code (50 µA) is the current that the filter is designed for. The reset values of register 12 turn the code table on, so a boot that writes only registers 0 to 11 runs it.

The status flags behave as follows:

| flag | set by | cleared by |
|---|---|---|
| locked | the locked state | leaving it |
| loss_of_lock | a missed count window in locked | rst_n, enable low |
| cal_done | a calibration window in which G moved less than 2 % | rst_n, enable low, the start field, the start of a band search |
| cal_fail | a gain limit, four calibration windows without cal_done, or a trim search that ends at 0 or 31 | as cal_done |
| lock_fail | the second acquire time-out | as cal_done |
| refused | a refused divide write | rst_n, the next accepted divide write |
| trim_done | the end of the trim search | as cal_done |

## States

| code | state | enable | preset | accumulator | leaves when |
|---|---|---|---|---|---|
| 0 | reset | 0 | 1 | held | enable is written high (to bias) |
| 1 | bias | 1 | 1 | held | 512 cycles have passed (to band) |
| 2 | band | 1 | 1 | runs | the search ends (to acquire) |
| 3 | acquire | 1 | 0 | runs | four consecutive count windows are exact (to trim), or the last time-out (to hold) |
| 6 | trim | 1 | 0 | runs | the search ends (to calibrate after the first search of a fractional channel with lms_enable set, otherwise to locked) |
| 4 | calibrate | 1 | 0 | runs | cal_done (to trim, for the second search) or cal_fail (to locked) |
| 5 | locked | 1 | 0 | runs | a count window misses (to band); the code table runs after cal_done |
| 7 | hold | 1 | 1 | held | an accepted divide write (to band) |

Writing enable as 0 returns every state to reset on the next rising edge, and the start field enters acquire or locked from every state. An accepted divide write in band, acquire, trim, calibrate, locked or hold restarts band. While the accumulator is held, acc and dtc are 0 and modsel is nint − 8.

A cold start loads G from the start gain register and the trim in use from the trim register when it leaves reset. The nominal sequence at 5.1 GHz with the start gain 5 % below the ideal gain takes the following number of reference cycles:

| state | cycles |
|---|---|
| bias | 512 |
| band | 2112 |
| acquire | 1024 |
| trim | 1600 |
| calibrate | 4096 |
| trim, second search | 1600 |

Band takes 1536 cycles when the search ends at band 63, and 64 cycles with band_manual set. Acquire and calibrate take longer when the loop settles slowly, and calibrate ends after at most 8192 cycles.

## Frequency count

div clocks a 12-bit counter that keeps its value in Gray code. The ref domain samples the Gray code through two flops and converts it to binary, and the count of a window is the difference of two such samples W cycles apart, modulo 4096. The synchroniser latency is the same at both ends of a window, so it drops out. Windows that follow one another share their end sample, so no divider edge is lost or counted twice.

At lock every divider edge lies within a few picoseconds of ref_d, which lags the rising edge of clk by at least the DTC's own delay, so the count is exact. A count can be off by one when div rises within the sampling aperture of a clk edge, which only happens while the loop is out of lock. A testbench that places its div edges on rising clk edges will race in a zero-delay simulation and must move them off those edges.

The count register holds the count of the last finished window of band, acquire or locked.

## Band search

Band finds the six-bit band code by successive approximation from the msb, with preset holding vctrl at vmid. Each step sets its bit, settles for 64 cycles and counts for W cycles. A count above W means the oscillator is still too fast, so the bit is kept because a larger code adds capacitance. Steps 1 to 5 count 128 cycles and step 6 counts 512.

The search ends at a code B for which the target lies between bands B and B + 1. Step 6 has counted one of them, and one more count of 512 cycles is made on the other after a settle of 64 cycles. The band whose count is nearer 512 is kept, and B is kept on a tie. When B is 63 the extra count is skipped.

With band_manual set the band register drives band directly, the search is skipped, and band only holds preset for 64 cycles before acquire.

## Acquire

Preset is released and the loop closes on the band found. Acquire counts windows of 256 cycles from its first cycle and moves to trim when four consecutive windows each count exactly 256.

After 4000 cycles without that, the neighbour band toward the railed side is tried once. If the last count that missed was below 256, band − 1 is taken, and otherwise band + 1, and acquire restarts its windows and its time-out. A second time-out sets lock_fail and enters hold. The first time-out enters hold directly when band_manual is set or when the neighbour would lie outside 0 to 63.

## Trim

The trim search centres the sense flop on the loop's rest point. It takes the five trim bits by successive approximation from the msb, starting from 16. Each step sets its bit, settles for 64 cycles and counts early over 256 cycles. A count of at most 128 means early is high too seldom, so the bit is kept. trim_done is set at the end. The search runs after every acquire, and once more after cal_done.

The first search runs before G is calibrated, while the residue pattern is not cancelled. Its count then finds the median of the pattern, which can sit 1.5 ps from the rest point (doc/failures/logic-trim-before-calibration.md), so the second search, with the residue cancelled, sets the trim that the LMS uses in locked. A search that ends at 0 or 31 has found no decision point within the trim range, which is also what a sense flop stuck at one level gives. It sets cal_fail and enters locked with G frozen (doc/failures/logic-sense-stuck-cal-done.md).

## Calibration

The LMS uses the regressor r = 2·acc − (M − 1) of each cycle, with acc the value from which that cycle's DTC code was computed. The sign of r is held on the falling edge that loads the code and piped through one rising edge. early of a cycle settles after ref_d, so it is sampled at the next rising edge and paired there with the piped regressor of the cycle that produced it. On each rising edge where the LMS runs and r ≠ 0:

G ← G + 2^mu · (early ? +1 : −1) · sign(r)

The LMS runs in calibrate while lms_enable is 1 and K ≠ 0. In locked after cal_done without cal_fail it runs only while the code table is off (table_enable 0). With the table on, G keeps the value that calibrate left, because the table cancels the residue that G's error would show and the anchor's cycles would pull G to one side. G therefore never moves by the LMS while K = 0, nor in locked with the table on. On a fractional channel a start gain below the ideal gain makes early line up with positive r, so G rises.

A step that would take G below 256 (1.0) or above ⌊code_limit·256/(M − 1)⌋ or 65535 is not applied and sets cal_fail. The upper limit is evaluated as G·(M − 1) ≤ code_limit·256, which is the same test without a divider.

Calibrate compares G at the end of each window of 2048 cycles with G at its start. A change of less than 2 % sets cal_done and starts the second trim search, which leads to locked. When the fourth window also misses, or a limit is reached, cal_fail is set and the logic enters locked directly.

A sign-sign LMS counts votes, not picoseconds, so a delay line whose INL is larger than the residue of a few percent of gain error holds G wherever the votes of the accumulator values balance. In the logic bench a DTC that steps by 8 ps at one segment boundary left G at its start value, 5.0 % below the ideal gain of the straight line, with cal_done set (cases table_step_*). The code table then cancels both the INL and that gain error.

## Code table

In locked the DTC code of each accumulator value is G's code plus an offset of its own:

dtc = min(code limit, max(0, ⌊G·(M − 1 − acc) + 1/2⌋ + offset[acc]))

There are 16 offsets of 7 bits (−64 to +63 DTC steps). They are all cleared by a cold start, the start field, an accepted divide write while running, and the entry into calibrate, so the table is seeded from G when calibrate ends and the codes of band, acquire, trim and calibrate are G's codes exactly. The largest accumulator value in use is the anchor. It is M − 1 on every channel whose K and M have no common factor, its code is 0, and its offset is never adapted, so the other entries cannot walk together.

The table runs in locked while lms_enable is 1, K ≠ 0, cal_done is set, cal_fail is clear and table_enable is 1. Each early is paired with the accumulator value of the cycle that produced it, in the same way as the regressor: the value is held with the code on the falling edge, piped through one rising edge, and used with early on the next one.

### Zone

A single decision point cannot hold a noiseless loop still, because at a fixed code early is always the same, so any rule that tracks both ways keeps stepping each entry across its ideal delay. The table therefore uses the sense flop at two decision points, the edges of a zone, and an entry inside the zone never moves. The sense trim alternates every fractional period between the zone trim (the upper edge) and the zone trim plus the zone width (the lower edge, where early is high more often). It changes on the falling edge inside the anchor's cycle, after that cycle's decision and before the next ref_d, so no trim change falls under a timed edge of the sense path.

| reading | at the upper edge | at the lower edge |
|---|---|---|
| an entry with early high | counts toward a smaller code | clears the count toward a larger code |
| an entry with early low | clears the count toward a smaller code | counts toward a larger code |
| the anchor with early high | counts toward moving the zone up | clears the count toward moving it down |
| the anchor with early low | clears the count toward moving it up | counts toward moving the zone down |

Four counted readings in a row step an entry's code by one, and eight step the zone trim by one, down to move the zone up (a later decision point) and up to move it down. After a step both counts of that entry or of the anchor start again. An entry never steps past code 0 or the code limit, and its offset never leaves −64 to +63, so a clamped entry does not wind up.

The zone opens around the trim that the last search found. Its width is the smallest number of trim steps that covers one DTC step with 1/16 to spare, taking one DTC step as 512000/(P·G) ps with P = N·M + K, and the trim step from register 12 (reset 0.5 ps). The width is computed serially from additions and over again, and a pass takes at most about 320 cycles, which the trim search ahead of locked always covers. An entry that steps back and forth eight times in a row has no code inside the zone, which happens where one step of the delay line is longer than the average. It widens the zone by one trim step, up to 7 (doc/failures/logic-table-long-step.md).

### Settled table

A noiseless loop settles with every entry and the anchor inside the zone and no code moving, so the residue at the phase detector stays within about one zone width: 1.5 ps at tt and 1.0 ps at ff_cold with the bench's DTC steps (1.16 and 0.64 ps) and a trim step of 0.5 ps, and 2.5 ps at ss_hot, where the bench's DTC step is 2.1 ps. Only the widening or a drift moves a code after that. An entry moves at most one step every eight fractional periods and the zone one trim step every sixteen, 40 and 80 cycles at M = 5.

| figure | value |
|---|---|
| reference cycles from entering locked until the residue stays within 2 ps, largest over the table cases | 768 (bench allows 4096) |
| residue at the phase detector over 2048 cycles once settled, largest over the table cases | 1.63 ps |
| zone width, tt and ss_hot tables | 3 and 5 trim steps |

These come from one run of the logic bench (Icarus 13, zero-delay RTL with the behavioural loop, figures table_cycles and table_residue_ps).

A step of the delay line that is larger than the zone opens a gap that no code fills. An entry whose ideal delay falls into such a gap cannot be served, steps between the codes on either side of it and widens the zone up to its limit, so its residue stays at about half the gap (doc/failures/logic-table-segment-gap.md). The bench cases place their 8 ps step where no code in use falls into the gap.

## Lock monitor

Locked counts windows of 256 cycles from its first cycle. A window that does not count exactly 256 sets loss_of_lock, which stays set until rst_n or enable low, and restarts band. The sequence then runs again through acquire, trim and calibrate, and calibration begins from the G that was in use. The table offsets stay in use until calibrate clears them.

## Channel change

An accepted divide write in band, acquire, trim, calibrate, locked or hold enters band on the same rising edge without setting loss_of_lock, and rescales G by P_old/P_new with P = N·M + K, because G follows the VCO period divided by M. A sequential divider makes the rescale in 25 cycles, well inside the band search and the 64 cycles of a manual band:

G ← ⌊(G·P_old + ⌊P_new/2⌋) / P_new⌋, saturated at 65535

A second write during the divide restarts it from the G and P_old of the first, so the result belongs to the newest channel. The start field or enable low cancels a running divide. This rescale is the only way G changes while K = 0. The write clears every table offset, so the codes follow the rescaled G from the next falling edge, and the table is seeded again when calibrate ends on the new channel.

In reset and bias a divide write only stores the new values, and the cold start loads the start gain, which must belong to the channel written.

## Register refusal

A divide write with N outside 8 to 12, M outside 2 to 16, or K ≥ M is refused. The divide register keeps its old value, refused is set, and the state, G and every output carry on unchanged.

## Accumulator and DTC code

On every falling edge of clk while the accumulator runs, with acc the value before the edge:

| output | next value |
|---|---|
| dtc | min(code limit, max(0, ⌊G·(M − 1 − acc) + 1/2⌋ + offset[acc])) |
| acc | (acc + K) mod M |
| carry | 1 when acc + K ≥ M |
| modsel | nint − 8 + carry |

offset[acc] is 0 outside the code table's run unless a locked state left it set, and with table_enable 0. The divider captures modsel on its rising edge k and runs 8 + modsel VCO cycles from that edge. The divider edge compared at the second rising edge of clk after an update therefore leads the ideal edge by acc/M of a VCO period, and the code loaded on the falling edge just before that rising edge delays the reference by the matching amount. The code falls as acc rises, and ref_d lags ref by a constant (M − 1)/M of a VCO period when G equals the VCO period divided by M DTC steps.

An acc that is not below the modulus (a start acc out of range, or a modulus lowered by a channel change) is taken as 0, so that the residue M − 1 − acc never wraps.

## Start field

A write to control with enable, start and start_state 1 (acquire) or 2 (locked) enters that state on the same rising edge. band is loaded from register 2, G from register 8, the trim in use from register 11 and acc from register 10, enable rises and preset falls. The following falling edge makes the first accumulator step from the loaded acc, so valid modsel and dtc are present and preset is low at the first rising edge after the write. A start with start_state 0 or 3 acts as a plain write of control.

The start field clears the table offsets, so the codes are G's codes from the first cycle. After a start into acquire the sequence runs on through trim and calibrate as after a search. After a start into locked the lock monitor runs but neither the LMS nor the code table does, because neither cal_done nor cal_fail is set, so G stays at the start gain and the codes on G's line. In both cases the outputs of the first 256 cycles do not depend on div or early.

A transistor deck writes registers 1, 2, 3, 8, 9, 10 and 11 with a few fast clock edges and writes control last. Enable alone takes the logic into bias, which powers the ring and bias with preset high, and the deck must send the start write within 512 clock edges, before bias ends. The start write must be the last rising edge before the reference starts, because the accumulator steps on every falling edge after it.

## Verification

`python3 -m lizendo.bench logic` compiles the RTL with each testbench in Icarus (iverilog -g2012) and runs it in vvp. It fails on a compile error, a crash, a testbench that stops before $finish or a missing count, and prints failures, checks, table_residue_ps, table_cycles and reset_unknown. table_residue_ps and table_cycles are the largest residue_pp_ps and table_cycles over the cases that settle the code table.

tb/lz_ctrl_tb.sv closes the logic's loops around a behavioural PLL in tb/lz_loop_model.sv: the DTC with a gain error, INL, an offset for each coarse segment and a weight error for each fine bit, a tri-state detector and pump with a rest-point offset, the filter of lz_lf, the ring from the vco bench's band tables of each corner (tb/bands, written by `make bands` from the vco bench's output), the divider that retimes modsel on its own edge, and the sense flop with its trim and offset. It runs 55 cases, each printing a `case` line that says pass or MISS with its figures. A missed case stays in the bench and counts its failed checks. The cases are cold starts on all 25 channels at tt and at 5.1 GHz with the ss_hot and ff_cold tables, band targets at 0.1, 0.5 and 0.9 of a band spacing, a DTC too weak for the code limit and a stuck sense flop (both must end in cal_fail), an unreachable target and a neighbour try ending in lock_fail and hold, an integer channel and a change to 5.1 GHz, channel changes while locked, loss of lock and its recovery, a reset in every state, refused divide writes, and LMS convergence from 10 % below and above the ideal gain. The code table has five more:

| case | what it holds |
|---|---|
| table_step_tt_5100 | segments from code 128 up 8 ps late, fine bits 3 and 5 off by +0.8 and −1.5 ps, start gain 5 % low; the residue settles within 2 ps within 4096 cycles of locked and stays there for 2048 cycles |
| table_anchor | over the same run, every cycle of acc = M − 1 carried code 0 and the anchor's offset stayed 0 |
| table_reseed_5100_to_5700 | a divide write clears every offset, the codes in band follow the rescaled G, and the table settles again after the relock |
| table_code_limit | the code limit set 12 below the largest code for 4096 cycles: no code above it, the clamped entry's offset unchanged, lock held; after the limit is raised the table settles again |
| table_step_ss_hot_5100 | as the first, with the ss_hot table and the 8 ps step at code 64 |

| figure | value |
|---|---|
| checks, failures, missed cases | 2646, 0, 0 |
| cold start to locked, tt channels | 10.5 µs (integer) to 18.3 µs |
| cold start to locked at 5.1 GHz, ss_hot and ff_cold tables | 21.9 and 26.0 µs |
| G after calibration against the bench's ideal gain, every case with the plain delay line | −0.73 to +1.02 % |
| G with the 8 ps segment step and a start 5 % low | −5.00 % (tt), −4.99 % (ss_hot) |
| residue at the phase detector once the table settled, largest | 1.63 ps (ss_hot table) |
| cycles from locked until the residue stays within 2 ps, largest | 768 |
| CPU time of the bench, logic testbench and reset test | 151 and 200 s in two runs on a shared machine |

These come from one run of the logic bench (Icarus 13, zero-delay RTL with the behavioural loop). G is held at the value calibrate left while the table runs, so its error is the one at the end of calibrate.

tb/lz_ctrl_reset_tb.sv drives every input, asserts rst_n with the clock stopped, runs four cycles in reset and eight after release, and then walks the sequencer through every state. It writes enable and runs bias and band, makes a refused and an accepted divide write, starts into acquire with div rising once a cycle and early held high while the trim is above 12, so that acquire, trim and calibrate pass to locked with cal_done and the code table runs, lets the counts miss so that lock is lost, starts into acquire again with div at half rate until hold, leaves hold with a divide write, starts into locked and writes enable low. It reads every address at each sample after both clock edges. reset_unknown is the number of output bits (rdata at any address counted once per bit) that were x or z in any sample, and reset_states is the number of states read back from the status register.

| figure | value | limit |
|---|---|---|
| reset_unknown | 0 | 0 |
| reset_states | 8 | |
| reset_samples | 32282 | |

These come from the reset test in the same run of the logic bench (zero-delay RTL, no corner applies).

The RTL compiles in Icarus, passes `verilator --lint-only -Wall` without a warning, and synthesises in yosys (read_slang, synth) without a latch. model/lz_cosim.sv builds with it through `ngspice vlnggen`.

tests/faults/lms_regressor_sign.patch is a planted fault that swaps the sign of the regressor. With it, G walks away from the ideal gain on a fractional channel and calibration ends with cal_fail.
