# lz_ctrl

lz_ctrl is the synthesisable SystemVerilog controller of Lizendo. It is clocked by the 500 MHz reference and contains the register block, the start-up sequencer, the band search by frequency count, the sense-flop trim search, the sign-sign LMS that calibrates the DTC gain G, the lock monitor, and the first-order accumulator that drives the divider's modsel and the DTC code. Registers, the state, G and every sequencer counter are held in flops on the rising edge of clk. The accumulator, modsel and the DTC code are held in flops on the falling edge, so a new code and modsel are settled half a reference period before the rising edge that uses them. The frequency count runs in the div domain. rst_n is an asynchronous active-low reset, and every output is known while it is asserted.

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

A larger trim code delays the sense flop's copy of ref_d against div, so early is high more often.

## Registers

A register is written on the rising edge of clk when write is high. rdata follows addr without a clock. Addresses 12 to 15 read 0 and ignore writes, and the read-only registers ignore writes.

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

G is unsigned with 8 fractional bits, in DTC steps per accumulator unit. The code limit must be set below the largest code that the dtc bench reports at ss_hot, and the reset value of 511 applies no clamp. The pump reset code (50 µA) is the current that the filter is designed for.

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
| 5 | locked | 1 | 0 | runs | a count window misses (to band) |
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

The LMS runs in calibrate, and in locked after cal_done without cal_fail, only while lms_enable is 1 and K ≠ 0. G therefore never moves by the LMS while K = 0. On a fractional channel a start gain below the ideal gain makes early line up with positive r, so G rises.

A step that would take G below 256 (1.0) or above ⌊code_limit·256/(M − 1)⌋ or 65535 is not applied and sets cal_fail. The upper limit is evaluated as G·(M − 1) ≤ code_limit·256, which is the same test without a divider.

Calibrate compares G at the end of each window of 2048 cycles with G at its start. A change of less than 2 % sets cal_done and starts the second trim search, which leads to locked. When the fourth window also misses, or a limit is reached, cal_fail is set and the logic enters locked directly. The LMS keeps tracking in locked only after cal_done.

## Lock monitor

Locked counts windows of 256 cycles from its first cycle. A window that does not count exactly 256 sets loss_of_lock, which stays set until rst_n or enable low, and restarts band. The sequence then runs again through acquire, trim and calibrate, and calibration begins from the G that was in use.

## Channel change

An accepted divide write in band, acquire, trim, calibrate, locked or hold enters band on the same rising edge without setting loss_of_lock, and rescales G by P_old/P_new with P = N·M + K, because G follows the VCO period divided by M. A sequential divider makes the rescale in 25 cycles, well inside the band search and the 64 cycles of a manual band:

G ← ⌊(G·P_old + ⌊P_new/2⌋) / P_new⌋, saturated at 65535

A second write during the divide restarts it from the G and P_old of the first, so the result belongs to the newest channel. The start field or enable low cancels a running divide. This rescale is the only way G changes while K = 0.

In reset and bias a divide write only stores the new values, and the cold start loads the start gain, which must belong to the channel written.

## Register refusal

A divide write with N outside 8 to 12, M outside 2 to 16, or K ≥ M is refused. The divide register keeps its old value, refused is set, and the state, G and every output carry on unchanged.

## Accumulator and DTC code

On every falling edge of clk while the accumulator runs, with acc the value before the edge:

| output | next value |
|---|---|
| dtc | min(code limit, ⌊G·(M − 1 − acc) + 1/2⌋) |
| acc | (acc + K) mod M |
| carry | 1 when acc + K ≥ M |
| modsel | nint − 8 + carry |

The divider captures modsel on its rising edge k and runs 8 + modsel VCO cycles from that edge. The divider edge compared at the second rising edge of clk after an update therefore leads the ideal edge by acc/M of a VCO period, and the code loaded on the falling edge just before that rising edge delays the reference by the matching amount. The code falls as acc rises, and ref_d lags ref by a constant (M − 1)/M of a VCO period when G equals the VCO period divided by M DTC steps.

An acc that is not below the modulus (a start acc out of range, or a modulus lowered by a channel change) is taken as 0, so that the residue M − 1 − acc never wraps.

## Start field

A write to control with enable, start and start_state 1 (acquire) or 2 (locked) enters that state on the same rising edge. band is loaded from register 2, G from register 8, the trim in use from register 11 and acc from register 10, enable rises and preset falls. The following falling edge makes the first accumulator step from the loaded acc, so valid modsel and dtc are present and preset is low at the first rising edge after the write. A start with start_state 0 or 3 acts as a plain write of control.

After a start into acquire the sequence runs on through trim and calibrate as after a search. After a start into locked the lock monitor runs but the LMS does not, because neither cal_done nor cal_fail is set, so G stays at the start gain. In both cases the outputs of the first 256 cycles do not depend on div or early.

A transistor deck writes registers 1, 2, 3, 8, 9, 10 and 11 with a few fast clock edges and writes control last. Enable alone takes the logic into bias, which powers the ring and bias with preset high, and the deck must send the start write within 512 clock edges, before bias ends. The start write must be the last rising edge before the reference starts, because the accumulator steps on every falling edge after it.

## Verification

`python3 -m lizendo.bench logic` compiles the RTL with each testbench in Icarus (iverilog -g2012) and runs it in vvp. It fails on a compile error, a crash, a testbench that stops before $finish or a missing count, and prints failures, checks and reset_unknown.

tb/lz_ctrl_tb.sv closes the logic's loops around a behavioural PLL in tb/lz_loop_model.sv: the DTC with a gain error and INL, a tri-state detector and pump with a rest-point offset, the filter of lz_lf, the ring from the vco bench's band tables of each corner (tb/bands, written by `make bands` from the vco bench's output), the divider that retimes modsel on its own edge, and the sense flop with its trim and offset. It runs 50 cases, each printing a `case` line that says pass or MISS with its figures. A missed case stays in the bench and counts its failed checks. The cases are cold starts on all 25 channels at tt and at 5.1 GHz with the ss_hot and ff_cold tables, band targets at 0.1, 0.5 and 0.9 of a band spacing, a DTC too weak for the code limit and a stuck sense flop (both must end in cal_fail), an unreachable target and a neighbour try ending in lock_fail and hold, an integer channel and a change to 5.1 GHz, channel changes while locked, loss of lock and its recovery, a reset in every state, refused divide writes, and LMS convergence from 10 % below and above the ideal gain.

| figure | value |
|---|---|
| checks, failures, missed cases | 2552, 0, 0 |
| cold start to locked, tt channels | 10.5 µs (integer) to 18.3 µs |
| cold start to locked at 5.1 GHz, ss_hot and ff_cold tables | 21.9 and 26.0 µs |
| G after calibration against the bench's ideal gain | −0.40 to +0.21 % |

These come from one run of the logic bench (Icarus 13, zero-delay RTL with the behavioural loop, about 110 CPU seconds).

tb/lz_ctrl_reset_tb.sv drives every input, asserts rst_n with the clock stopped, runs four cycles in reset and eight after release, and then walks the sequencer through every state. It writes enable and runs bias and band, makes a refused and an accepted divide write, starts into acquire with div rising once a cycle so that acquire, trim and calibrate pass to locked, lets the counts miss so that lock is lost, starts into acquire again with div at half rate until hold, leaves hold with a divide write, starts into locked and writes enable low. It reads every address at each sample after both clock edges. reset_unknown is the number of output bits (rdata at any address counted once per bit) that were x or z in any sample, and reset_states is the number of states read back from the status register.

| figure | value | limit |
|---|---|---|
| reset_unknown | 0 | 0 |
| reset_states | 8 | |
| reset_samples | 29080 | |

These come from a run of the reset test alone in Icarus 13 (zero-delay RTL, no corner applies).

The RTL compiles in Icarus, passes `verilator --lint-only -Wall` without a warning, and synthesises in yosys (read_slang, synth) without a latch. model/lz_cosim.sv builds with it through `ngspice vlnggen`.

tests/faults/lms_regressor_sign.patch is a planted fault that swaps the sign of the regressor. With it, G walks away from the ideal gain on a fractional channel and calibration ends with cal_fail.
