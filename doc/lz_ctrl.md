# lz_ctrl

lz_ctrl is the synthesisable SystemVerilog controller of Lizendo. It is clocked by the 500 MHz reference and contains the register block, the start-up sequencer, the band search by frequency count, the sense-flop trim search, the calibration of the DTC gain G, the code table that keeps one DTC code for each accumulator value, the lock monitor, and the first-order accumulator that drives the divider's modsel and the DTC code. Registers, the state, G, the table and every sequencer counter are held in flops on the rising edge of clk. The accumulator, modsel, the DTC code and the trim are held in flops on the falling edge, so a new code, modsel and trim are settled half a reference period before the rising edge that uses them. The frequency count runs in the div domain. rst_n is an asynchronous active-low reset, and every output is known while it is asserted.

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
| track | out | 1 | high while the slow second input of lz_vco may integrate, low while it must hold |

A larger trim code delays the sense flop's copy of ref_d against div, so early is high more often. The trim follows the search on the next falling edge. While the code table runs it changes only on falling edges next to the anchor's cycle. In calibrate it takes the next dithered decision point on the falling edge inside the anchor's cycle. In locked it steps between the two edges of the table's zone there, and takes the zone's centre for the anchor's own cycle on the falling edge before it.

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
| | | 7 | track | read | 0 |
| | | 10:8 | state | read | 0 |
| 6 | gain | 15:0 | G | read | 0 |
| 7 | count | 11:0 | last frequency count | read | 0 |
| 8 | start gain | 15:0 | G loaded at a cold start or by the start field | read, write | 0 |
| 9 | code limit | 8:0 | largest DTC code allowed | read, write | 511 |
| 10 | start acc | 3:0 | acc loaded by the start field | read, write | 0 |
| 11 | trim | 4:0 | start trim on write, trim in use on read | read, write | 16 |
| 12 | table | 0 | table_enable | read, write | 1 |
| | | 3:1 | lifts of the locked table, in steps of 8 codes | read | 0 |
| | | 7:4 | trim step taken for the zone width, in 1/16 ps (0 counts as 1) | read, write | 8 |
| | | 10:8 | zone width in trim steps | read | 1 |
| | | 15:11 | zone trim, the trim code at the zone's upper edge in locked and at the anchor's decision point in calibrate | read | 16 |
| 13 | entry | 15:12 | entry selected by a write of bits 3:0 | read, write | 0 |
| | | 11 | the selected entry holds a code | read | 0 |
| | | 8:0 | code of the selected entry | read | 0 |

G is unsigned with 8 fractional bits, in DTC steps per accumulator unit. The code limit stays at its reset value of 511, which applies no clamp, on every part. A lower limit clamps the codes that the fast corner uses on its lower channels, and calibration then ends in cal_fail. The pump reset code (50 µA) is the current that the filter is designed for. The reset values of register 12 turn the code table on, so a boot that writes only registers 0 to 11 runs it.

The status flags behave as follows:

| flag | set by | cleared by |
|---|---|---|
| locked | the locked state | leaving it |
| loss_of_lock | a missed count window in locked | rst_n, enable low |
| cal_done | a calibration window in which G moved less than 2 % | rst_n, enable low, the start field, the start of a band search |
| cal_fail | a gain limit, four calibration windows without cal_done, or a trim search that ends at 0 or 31 (except the first search ahead of a calibration with the code table) | as cal_done |
| lock_fail | the second acquire time-out | as cal_done |
| refused | a refused divide write | rst_n, the next accepted divide write |
| trim_done | the end of the trim search | as cal_done, except that a hop keeps it |
| track | the locked state | leaving it |

## States

| code | state | enable | preset | track | accumulator | leaves when |
|---|---|---|---|---|---|---|
| 0 | reset | 0 | 1 | 0 | held | enable is written high (to bias) |
| 1 | bias | 1 | 1 | 0 | held | 512 cycles have passed (to band) |
| 2 | band | 1 | 1 | 0 | runs | the search or the counts of a hop end (to acquire) |
| 3 | acquire | 1 | 0 | 0 | runs | four consecutive count windows are exact (to trim, or on a hop to calibrate on a fractional channel with lms_enable set and otherwise to locked), or the last time-out (to hold) |
| 6 | trim | 1 | 0 | 0 | runs | the search ends (to calibrate after the first search of a fractional channel with lms_enable set, otherwise to locked) |
| 4 | calibrate | 1 | 0 | 0 | runs | cal_done (to trim, for the second search) or cal_fail (to locked) |
| 5 | locked | 1 | 0 | 1 | runs | a count window misses (to band); the code table runs after cal_done |
| 7 | hold | 1 | 1 | 0 | held | an accepted divide write (to band) |

Writing enable as 0 returns every state to reset on the next rising edge, and the start field enters acquire or locked from every state. An accepted divide write in band, acquire, trim, calibrate, locked or hold restarts band, as a hop where the section Channel change allows it. While the accumulator is held, acc and dtc are 0 and modsel is nint − 8.

A cold start loads G from the start gain register and the trim in use from the trim register when it leaves reset. The nominal sequence at 5.1 GHz with the start gain 10 % below or above the fitted gain takes the following number of reference cycles:

| state | cycles |
|---|---|
| bias | 512 |
| band | 2112 |
| acquire | 1024 |
| trim | 1600 |
| calibrate | 4096 |
| trim, second search | 1600 |

Band takes 1536 cycles when the search ends at band 63, and 64 cycles with band_manual set. Calibrate takes 2048 cycles when G moves less than 2 % in the first window. Acquire and calibrate take longer when the loop settles slowly, and calibrate ends after at most 8192 cycles.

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

The trim search centres the sense flop on the loop's rest point. It takes the five trim bits by successive approximation from the msb, starting from 16. Each step sets its bit, settles for 64 cycles and counts early over 256 cycles. A count of at most 128 means early is high too seldom, so the bit is kept. trim_done is set at the end. The search runs after every acquire except that of a hop, and once more after cal_done.

The first search runs before G is calibrated, while the residue pattern is not cancelled. Its count then finds the median of the pattern, which can sit 1.5 ps from the rest point (doc/failures/logic-trim-before-calibration.md), so the second search, with the residue cancelled by the table's codes, sets the trim that the code table uses in locked. A search that ends at 0 or 31 has found no decision point within the trim range, which is also what a sense flop stuck at one level gives. It sets cal_fail and enters locked with G frozen (doc/failures/logic-sense-stuck-cal-done.md). The first search ahead of a calibration with the code table is the exception: an uncancelled pattern with INL and a gain error of 10 % can put its median outside the trim range, so that search goes on to calibrate, whose decision point follows the anchor, and the second search decides (doc/failures/logic-trim-railed-before-table.md). A sense flop stuck at one level then walks every entry to one end and G to a limit, which sets cal_fail.

A hop runs only the search after calibrate, and runs it short. It searches the three low bits of an offset from a base 4 trim steps below the zone trim that calibrate left (clamped so that base + 7 stays within 31), starting from offset 4. Each step settles for 64 cycles as before and counts early over 128 cycles, and a count of at most 64 keeps the bit, so three steps take 576 cycles, against 1600 for the whole search of a cold start. With table_enable 0 the base is taken from the trim in use.

Calibrate's decision point follows the anchor's edge, so the search after it normally ends within a trim step or two of that point. An end offset of 0 or 7 may have its decision point outside the eight codes searched. The three bits are then searched once more, from a base 4 trim steps below the trim code at that end (clamped as before) and starting at that end, for another 576 cycles. The whole search of five bits from 16 follows only when this second search also ends at offset 0 or 7, or at once when the end was trim 0 or 31, where the same eight codes would be searched again. On a hop the whole search also counts 128 cycles a step (960 cycles), and it is the only search of a hop that can end railed.

A window of 128 cycles decides a step as well as one of 256. In the search after calibrate the codes are fixed and the loop has settled, so early in a cycle depends only on the accumulator value, and its pattern repeats every fractional period of M cycles. A window of 128 cycles holds 25 whole periods and 3 cycles at M = 5, and at least 8 whole periods for any M up to 16. With h of the M cycles of a period early, n whole periods and r cycles left over, the count lies between n·h + max(0, r − M + h) and n·h + min(r, h) for any phase of the window. For every M from 2 to 16 and every h other than M/2, that range lies on the same side of 64 as h/M lies of 1/2. At M = 5 a pattern with two early cycles counts at most 52 and one with three at least 76. The same count over 256 cycles decides every such step the same way. An even M with h = M/2 has its decision point on the trim code itself, where either result is within a step. The testbench's loop is noiseless. With random noise on the edges, the trim codes whose vote is uncertain lie in a band around the decision point whose width falls as the square root of the window, so that band is √2 wider than with 256 cycles.

## Calibration

With the code table on (table_enable 1, the reset value), calibrate adapts the table's codes to the delay line and G follows their slope, so G ends at the gain that fits the delay line at the codes in use rather than where the votes of a sign-sign LMS balance. The table's part of it is described under Code table. G follows the least-squares slope of the table's codes through code 0 at the anchor. fit_sum holds Σ x·code and fit_norm holds Σ x² over the entries that hold a code, with x = M − 1 − acc. The entries keep stepping around their codes in calibrate, so 256·fit_sum is averaged over about 128 cycles into fit_mean:

fit_mean ← fit_mean + (256·fit_sum − fit_mean) / 128

A seeded entry adds its term to fit_mean at once, so the average does not start from 0. On every rising edge in calibrate G moves by 2^mu toward fit_mean / fit_norm when that brings it nearer, that is upward when 2·(fit_mean − G·fit_norm) > 2^mu·fit_norm and downward when it is below −2^mu·fit_norm. G therefore settles within 2^(mu−1) of the slope of the averaged codes. G keeps its value in locked, where the table tracks alone.

With the table off (table_enable 0), calibrate and locked run a sign-sign LMS on early instead. It uses the regressor r = 2·acc − (M − 1) of each cycle, with acc the value from which that cycle's DTC code was computed. The sign of r is held on the falling edge that loads the code and piped through one rising edge. early of a cycle settles after ref_d, so it is sampled at the next rising edge and paired there with the piped regressor of the cycle that produced it. On each rising edge where the LMS runs and r ≠ 0:

G ← G + 2^mu · (early ? +1 : −1) · sign(r)

On a fractional channel a start gain below the ideal gain makes early line up with positive r, so G rises. A sign-sign LMS counts votes, not picoseconds, so a delay line whose INL is larger than the residue of a few percent of gain error holds G wherever the votes of the accumulator values balance. With an 8 ps step at one segment boundary it left G at its start value, 5 % below the ideal gain of the straight line (doc/failures/logic-gain-stall-inl.md), which is why the table's slope sets G when the table is on.

Both run while lms_enable is 1 and K ≠ 0, in calibrate, and the LMS also in locked after cal_done without cal_fail. G therefore never moves while K = 0 except by the rescale of a channel change. A step that would take G below 256 (1.0) or above ⌊code_limit·256/(M − 1)⌋ or 65535 is not applied and sets cal_fail. The upper limit is evaluated as G·(M − 1) ≤ code_limit·256, which is the same test without a divider.

Calibrate compares G at the end of each window of 2048 cycles with G at its start. A change of less than 2 % sets cal_done and starts the second trim search, which leads to locked. When the fourth window also misses, or a limit is reached, cal_fail is set and the logic enters locked directly.

## Fitted gain

G is judged against the fitted gain of the delay line d(c) at the codes in use, with d taken as straight between whole codes. For x = M − 1 − acc from 1 to M − 1, the ideal code c*(x) is the smallest real code from 0 to the code limit at which d reaches

d(0) + x·T/M

with T the VCO period. That is the code a perfect table would hold for acc, because it places the edge of acc on the ideal line through the anchor's edge at code 0. The fitted gain is the least-squares slope of the ideal codes against x through code 0 at the anchor:

G_fit = Σ x·c*(x) / Σ x², with x from 1 to M − 1

in DTC steps per accumulator unit, and 256·G_fit in the gain register. It is defined where K and M have no common factor, so that the anchor is acc = M − 1 (every fractional channel at M = 5). A monotonic delay line has one crossing for each x, and on one that is not the first crossing counts. On a straight line of step s it is T/(M·s), the ideal gain of the frequency plan.

lizendo.logic.fitted_gain(delay, period, modulus, frac, code_limit) returns G_fit from a delay function of a whole code or a table indexed by code, in the time unit of the period. It raises where an ideal code lies beyond the code limit or where K and M share a factor. The logic testbench computes the same figure from its delay line (fitted_gain in tb/lz_loop_model.sv), and a pytest case compares the two.

## Code table

Each accumulator value keeps a DTC code of its own while the table holds one:

dtc = min(code limit, code[acc]) where entry acc holds a code, and min(code limit, ⌊G·(M − 1 − acc) + 1/2⌋) elsewhere

There are 16 entries of 9 bits, each with a flag that says it holds a code. The table is emptied by a cold start, the start field, an accepted divide write while running, the entry into calibrate and the start of the locked table, so the codes of band, acquire, the first trim search and the first cycles of calibrate are G's codes exactly. The table runs in calibrate and in locked after cal_done without cal_fail, while lms_enable is 1, K ≠ 0 and table_enable is 1. In the first cycle that the table runs an entry, the entry takes the code of G's line that the cycle used. The codes that calibrate leaves stay in use through the second trim search, so that search sees the cancelled residue. The locked table then starts again from G's line, which holds the fitted gain by then, because a code that calibrate's dithering leaves can sit one code off, on the far side of a long step of the delay line (doc/failures/logic-table-snapshot-gap.md).

The largest accumulator value in use is the anchor. It is M − 1 on every channel whose K and M have no common factor, its code is 0 until the table is lifted (see Gaps below), and it is never adapted, so the other entries cannot walk together. Each early is paired with the accumulator value of the cycle that produced it, in the same way as the regressor: the value is held with the code on the falling edge, piped through one rising edge, and used with early on the next one. An entry never steps past code 0 or the code limit. A code limit lowered below an entry's code clamps the output, and the entry keeps its code, so it does not wind up.

### In calibrate

Calibrate moves every entry from G's line, which can be 10 % or more off, to the code that matches the anchor, and it must tell G where between two whole codes that lies. Each fractional period decides at one point, the zone trim plus an offset of −w to +w trim steps, where w is the zone width below, about one DTC step. The offset of period j is ⌊rev(j)·(2w + 1)/16⌋ − w, with rev(j) the four bits of the period count in reverse order, so the offsets spread evenly over every 16 periods. The trim takes the new point on the falling edge inside the anchor's cycle, as in locked, and is held within 0 to 31.

Every reading of the anchor moves the zone trim one step toward the anchor's edge, down (to a later decision point) for early high and up for early low. An entry counts its readings, down for early high and up for early low, and steps its code by one toward its edge when the net count reaches four, after which the count starts again. The decision point thus follows the anchor at least as fast as the entries move, which keeps the entries from ringing together against the loop (doc/failures/logic-calibrate-common-mode-ring.md). Because the decision point sweeps about one DTC step either side of the anchor's edge, the chance that a reading asks for a smaller code grows in proportion to the distance of the entry's edge from the anchor's, so each entry wanders over the neighbouring codes with a mean at its ideal real code (a dithered quantiser), and fit_mean carries that fraction of a code into G. The zone trim starts at the trim that the first search found, and w follows G throughout calibrate.

Two earlier forms of calibrate left G up to 2 % from the fitted gain. With the locked zone, the anchor can sit anywhere in a zone one DTC step wide, which shifts every entry against the anchor by the same amount. With the anchor held within one trim step of the zone's centre, the entries still rest anywhere in the zone. The dithered point removes both (doc/failures/logic-table-gain-bias.md).

### Zone in locked

A single decision point cannot hold a noiseless loop still, because at a fixed code early is always the same, so any rule that tracks both ways keeps stepping each entry across its ideal delay. In locked the table therefore uses the sense flop at two decision points, the edges of a zone, and an entry inside the zone never moves. The sense trim alternates every fractional period between the zone trim (the upper edge, in the upper phase) and the zone trim plus the zone width (the lower edge, in the lower phase, where early is high more often). The anchor decides at the centre of the zone instead, ⌊(w − 1)/2⌋ trim steps inside the upper edge in the upper phase and as many inside the lower edge in the lower phase, so the centre is one trim step wide for an odd width w and two for an even one. The trim takes the centre point on the falling edge before the anchor's cycle and the next phase's edge on the falling edge inside it. Both falling edges come after that cycle's decision and before the next ref_d, so no trim change falls under a timed edge of the sense path.

| reading | in the upper phase | in the lower phase |
|---|---|---|
| an entry with early high | counts toward a smaller code | clears the count toward a larger code |
| an entry with early low | clears the count toward a smaller code | counts toward a larger code |
| the anchor with early high | counts toward moving the zone up | clears the count toward moving it down |
| the anchor with early low | clears the count toward moving it up | counts toward moving the zone down |

Four counted readings in a row step an entry's code by one, and eight step the zone trim by one, down to move the zone up (a later decision point) and up to move it down. After a step both counts of that entry or of the anchor start again, and every count starts again when the locked table starts.

An entry's reading counts toward a smaller code only while the anchor has no count toward moving the zone up, and toward a larger code only while it has none toward moving the zone down; otherwise it clears that count. A drift that moves every edge together, such as the loop settling after the locked table starts or after a lift, is therefore followed by the zone alone, and the entries keep their codes. Without this the entries, which need half as many readings as the zone, followed the drift, and with the anchor left at an edge they settled up to a zone width from it (doc/failures/model-table-zone-drift.md).

The zone opens around the trim that the second search found. Its width is the smallest number of trim steps that covers one DTC step with 1/16 to spare, taking one DTC step as 512000/(P·G) ps with P = N·M + K, and the trim step from register 12 (reset 0.5 ps). The width is computed serially from additions and over again. A pass takes P + 1 cycles and the trim step's register value for each width tried, at most about 320 cycles, and 121 at M = 5 with the reset trim step. The trim search ahead of locked holds two passes at M = 5, so the width comes from G's final value. At large M the 576 cycles of a hop's search can end on a pass that began in calibrate's last window, whose G lies within 2 % of its final value, which the 1/16 to spare covers. An entry that steps back and forth eight times in a row in locked has no code inside the zone, which happens where one step of the delay line is longer than the average. It widens the zone by one trim step, up to 7 (doc/failures/logic-table-long-step.md). Once the zone is one trim step wider than the width computed from G, eight more reversals in a row lift the table instead (see Gaps below). Calibrate never widens the zone, because its entries step often while the zone still moves (doc/failures/logic-table-calibrate-widening.md).

### Settled table

A noiseless loop settles with the anchor inside the zone's centre, every entry inside the zone and no code moving, so every entry's edge lies within about half a zone of the anchor's and the residue at the phase detector within one zone width: 1.5 ps at tt and 1.0 ps at ff_cold with the bench's DTC steps (1.16 and 0.64 ps) and a trim step of 0.5 ps, and 2.5 ps at ss_hot, where the bench's DTC step is 2.1 ps. The residue is that large only when entries sit at both edges, and is otherwise smaller. Only the widening, a lift or a drift of one edge against the anchor's moves a code after that. An entry moves at most one step every eight fractional periods and the zone one trim step every sixteen, 40 and 80 cycles at M = 5.

| figure | value |
|---|---|
| reference cycles from entering locked until the residue stays within 2 ps, largest over the table cases | 1536, a gap case with one lift (bench allows 4096) |
| residue at the phase detector over 2048 cycles once settled, largest over the 8 ps step cases | 1.38 ps |
| residue at the phase detector over 2048 cycles once settled, largest over the segmented patterns | 0.69 ps |
| zone width, tt and ss_hot tables | 3 and 5 trim steps |

These come from one run of the logic bench (Icarus 13, zero-delay RTL with the behavioural loop, figures table_cycles, table_residue_ps and pattern_residue_ps).

### Gaps

A step of the delay line that is larger than the zone opens a gap that no code fills. lz_dtc's coarse segment boundaries open gaps of up to 16 ps at tt and 19 ps at ss_hot under 10 mV threshold mismatch, and the ideal delays of the entries are fixed against the anchor's edge, so an entry whose ideal delay falls into a gap can only step between the codes on either side of it. Widening the zone cannot hold it, because the largest zone is 3.5 ps, and the residue then spans about half the gap (doc/failures/logic-table-segment-gap.md, doc/failures/model-dtc-residue-gap.md).

The table is lifted instead. When an entry reverses eight times in a row in locked while the zone is already one trim step wider than the computed width, every code that the table holds, the anchor's included, is raised by 8 codes in the same clock. Every ideal delay then lies 8 DTC steps further along the line, which takes it off a gap of up to 8 steps, and a second lift handles a gap of up to 16. The zone returns to the computed width, every count of the table starts again, fit_sum takes the lift of every entry in use, and an entry seeded after a lift takes G's line plus the lift. A table is lifted at most seven times, and never where a code would pass the code limit; after that the zone widens as before. The lifts start again from 0 whenever the table is emptied.

A lift moves ref_d by 8 DTC steps in every cycle (9.3 ps at tt, 17 ps at ss_hot), which the loop follows as a phase step of the reference. In the model's cold starts with the worst lz_dtc seed it occurred once, 600 to 1000 cycles after locked, and the zone trim follows the anchor through it while the entries keep their codes. A drift that later moves an ideal delay into a gap lifts the table again. G is not changed by a lift, because G is frozen in locked.

## Lock monitor

Locked counts windows of 256 cycles from its first cycle. A window that does not count exactly 256 sets loss_of_lock, which stays set until rst_n or enable low, and restarts band. The sequence then runs again through acquire, trim and calibrate, and calibration begins from the G that was in use. The table's codes stay in use until calibrate empties the table.

## Drift tracking

lz_vco has a slow second tuning input that recentres vctrl while locked, so that the control window keeps its room as temperature and supply move the ring. An integrator of vctrl against vmid drives it, and track tells it when to run. track is a flop that rises on the rising edge that enters locked and falls on the edge that leaves it, so it is high in locked on integer and fractional channels alike and low in reset, bias, band, acquire, trim, calibrate and hold. The band counts and acquire therefore see a second input that stands still.

The integrator must return to its centre only while enable is low. Every cold start passes through reset, where enable is low and preset high, so it starts from the centre. A hop, a loss of lock and the start field keep the value it holds, and the counts of a hop see the ring with it. preset is high in band on a hop as well, so an integrator reset by preset alone would undo the shift under the hop's counts and send the loop to a band found for another ring frequency. The lock monitor's window is 256 cycles, so at most 512 ns of integration follows the cycle in which lock is lost.

## Channel change

An accepted divide write in band, acquire, trim, calibrate, locked or hold enters band on the same rising edge without setting loss_of_lock, and rescales G by P_old/P_new with P = N·M + K, because G follows the VCO period divided by M. A sequential divider makes the rescale in 25 cycles, well inside the band search and the 64 cycles of a manual band:

G ← ⌊(G·P_old + ⌊P_new/2⌋) / P_new⌋, saturated at 65535

A second write during the divide restarts it from the G and P_old of the first, so the result belongs to the newest channel. The start field or enable low cancels a running divide. This rescale is the only way G changes while K = 0. The write empties the table, so the codes follow the rescaled G from the next falling edge, and the table is seeded from it again when calibrate starts on the new channel.

In reset and bias a divide write only stores the new values, and the cold start loads the start gain, which must belong to the channel written.

### Hop

A divide write is a hop once the logic has reached locked through a trim search that did not fail, and until a cold start, the start field, enable low, loss of lock, hold or cal_fail. A divide write during a hop is a hop again, so a write in the hop's band, acquire, calibrate or trim rescales the G then held and restarts the hop from the present band. Every other accepted divide write runs the whole sequence of band, acquire, trim, calibrate and trim as before. A hop clears cal_done, cal_fail and lock_fail as a search does, and keeps trim_done, the trim in use and the band.

Band keeps the present band and counts it at vmid (preset high) for 512 cycles after a settle of 64. The count only sees the ratio of the ring at vmid to the new channel. It says how far the target lies from the band's centre, not how far the band tunes, so the rules below keep no band that the whole search would not have chosen, and rely on the same tuning of at least 1.6 band spacings about vmid as the search. With e the count minus 512 (positive when the ring is too fast, so a larger code is needed):

| count | rule |
|---|---|
| first, on the present band | \|e\| ≤ 3 keeps the band. Otherwise band steps one code toward the target, or runs the whole search from the end of the bank |
| later, on the band just stepped to | a change of sign (or e = 0) keeps the nearer of the last two bands, the lower code on a tie. On the same side, with s = \|e_last\| − \|e\| the spacing that the two counts see, 2·\|e\| ≤ s keeps the band. After the first step, 2·\|e\| ≤ 3·s steps once more. Everything else, including s ≤ 0, runs the whole search |

A count error of 3 in 512 puts the target within 0.78 % of the band's centre, which is under 0.61 of the smallest spacing between neighbouring bands in the band tables (1.28 % at ff_cold, 1.46 % at tt, 1.62 % at ss_hot), so a kept band has the target as near its centre as the search's last two counts leave it. The spacing rule keeps a band when the target lies within half a spacing beyond it, and the whole search runs when the nearest band lies more than two codes from the present one, judged from the first two counts as more than 1.5 spacings beyond the first neighbour or from the third count as more than half a spacing beyond the second. A count of 512 resolves 0.2 % of the target, 0.15 of the smallest spacing. After the counts, acquire, its time-out and the neighbour try work as after a search.

On a fractional channel with lms_enable set, acquire goes straight to calibrate and skips the first trim search, because G is calibrated and rescaled and the trim in use comes from the last search. Calibrate runs its windows of 2048 cycles as on a cold start, and the short trim search of three steps follows (see Trim). On an integer channel, or with lms_enable clear, acquire goes straight to locked and the trim in use is kept, because no LMS and no table run there. The sequence of a hop is therefore band, acquire, calibrate, trim and locked, or band, acquire and locked.

| hop | band | acquire | calibrate | trim | write to locked |
|---|---|---|---|---|---|
| inside the band, one count | 576 | 1024 | 2048 | 576 | 4226 |
| to a neighbour, two counts | 1152 | 1024 | 2048 | 576 | 4802 |
| two bands, three counts | 1728 | 1024 | 2048 | 576 | 5378 |
| across many bands, two counts and the search | 3264 | 1024 | 2048 | 576 | 6914 |
| integer channel, to a neighbour | 1152 | 1024 | | | 2178 |
| during calibrate, from the second write, to a neighbour | 1152 | 1024 | 2048 | 576 | 4802 |
| to a neighbour, trim search railed and searched again | 1152 | 1024 | 2048 | 1152 | 5378 |
| to a neighbour, trim search railed twice and searched whole | 1152 | 1024 | 2048 | 2112 | 6338 |

These are reference cycles with the tt band tables from one run of the logic bench (cases hop_5200_to_5188_inside, hop_5100_to_5200_neighbour, hop_5500_to_5750_two_bands, hop_5188_to_5700_search, hop_5400_to_5500_integer, hop_during_calibrate, hop_5750_to_5800_trim_railed and hop_5800_to_5900_trim_whole; Icarus 13, zero-delay RTL with the behavioural loop). In each, acquire was exact in its first four windows and calibrate settled in its first window, and two cycles pass between the write and band. A 100 MHz hop is settled (acquire done, every count exact) 2178 cycles (4.4 µs) after the write, and locked after 9.6 µs, against 17.8 µs for a cold start on the same channel. A calibrate that needs a second window adds 2048 cycles, as after a hop from an integer channel, whose G was never calibrated (13.7 µs in integer_to_5100). A short trim search that ends at the edge of its range adds the second search of three bits, 576 cycles, and a second end at an edge adds the whole search, 960 cycles.

## Register refusal

A divide write with N outside 8 to 12, M outside 2 to 16, or K ≥ M is refused. The divide register keeps its old value, refused is set, and the state, G and every output carry on unchanged.

## Accumulator and DTC code

On every falling edge of clk while the accumulator runs, with acc the value before the edge:

| output | next value |
|---|---|
| dtc | min(code limit, code[acc]) where entry acc holds a code, otherwise min(code limit, ⌊G·(M − 1 − acc) + 1/2⌋) |
| acc | (acc + K) mod M |
| carry | 1 when acc + K ≥ M |
| modsel | nint − 8 + carry |

An entry holds a code only from the table's run, and none is used with table_enable 0. The divider captures modsel on its rising edge k and runs 8 + modsel VCO cycles from that edge. The divider edge compared at the second rising edge of clk after an update therefore leads the ideal edge by acc/M of a VCO period, and the code loaded on the falling edge just before that rising edge delays the reference by the matching amount. The code falls as acc rises, and ref_d lags ref by a constant (M − 1)/M of a VCO period when G equals the VCO period divided by M DTC steps.

An acc that is not below the modulus (a start acc out of range, or a modulus lowered by a channel change) is taken as 0, so that the residue M − 1 − acc never wraps.

## Start field

A write to control with enable, start and start_state 1 (acquire) or 2 (locked) enters that state on the same rising edge. band is loaded from register 2, G from register 8, the trim in use from register 11 and acc from register 10, enable rises and preset falls. The following falling edge makes the first accumulator step from the loaded acc, so valid modsel and dtc are present and preset is low at the first rising edge after the write. A start with start_state 0 or 3 acts as a plain write of control.

The start field empties the table, so the codes are G's codes from the first cycle. After a start into acquire the sequence runs on through trim and calibrate as after a search. After a start into locked the lock monitor runs but neither the LMS nor the code table does, because neither cal_done nor cal_fail is set, so G stays at the start gain and the codes on G's line. In both cases the outputs of the first 256 cycles do not depend on div or early.

A transistor deck writes registers 1, 2, 3, 8, 9, 10 and 11 with a few fast clock edges and writes control last. Enable alone takes the logic into bias, which powers the ring and bias with preset high, and the deck must send the start write within 512 clock edges, before bias ends. The start write must be the last rising edge before the reference starts, because the accumulator steps on every falling edge after it.

## Verification

`python3 -m lizendo.bench logic` compiles the RTL with each testbench in Icarus (iverilog -g2012) and runs it in vvp. It fails on a compile error, a crash, a testbench that stops before $finish or a missing count, and prints failures, checks, table_residue_ps, table_cycles, gain_fit_error_pct, pattern_residue_ps and reset_unknown. table_residue_ps and table_cycles are the largest residue_pp_ps and table_cycles over the cases that settle the code table on the 8 ps step, gain_fit_error_pct is the largest distance of G from the fitted gain over every case that prints it, and pattern_residue_ps is the largest residue over the segmented patterns.

tb/lz_ctrl_tb.sv closes the logic's loops around a behavioural PLL in tb/lz_loop_model.sv: the DTC with a gain error, INL, an offset for each coarse segment and a weight error for each fine bit, a tri-state detector and pump with a rest-point offset, the filter of lz_lf, the ring from the vco bench's band tables of each corner (tb/bands, written by `make bands` from the vco bench's output), the divider that retimes modsel on its own edge, and the sense flop with its trim and offset. It runs 76 cases, each printing a `case` line that says pass or MISS with its figures. A missed case stays in the bench and counts its failed checks. The cases are cold starts on all 25 channels at tt and at 5.1 GHz with the ss_hot and ff_cold tables (started from the tt gain, 1.8 and 0.55 times the fitted gain there), band targets at 0.1, 0.5 and 0.9 of a band spacing, a DTC too weak for the code limit and a stuck sense flop (both must end in cal_fail), an unreachable target and a neighbour try ending in lock_fail and hold, an integer channel and a hop from it to 5.1 GHz, hops while locked, hops whose short trim search rails, loss of lock and its recovery, a reset in every state, refused divide writes, and the sign-sign LMS with the code table off from 10 % below and above the ideal gain (lms_pairing_*). Every fractional case checks G against the fitted gain within 2 %. The hops start from a cold start at 5.1 GHz and follow one another, each checking the rescaled G, its states, the number of band counts and of trim steps, the band against the nearer of the two that bracket the target, and the lock held for 1024 cycles:

| case | hop | band counts | states |
|---|---|---|---|
| hop_5100_to_5200_neighbour | 100 MHz to the neighbouring band | 2 | band, acquire, calibrate, trim, locked |
| hop_5200_to_5188_inside | 12.5 MHz inside the band (M = 8) | 1 | as above |
| hop_5188_to_5700_search | 512.5 MHz across five bands | 9, the whole search after two | as above |
| change_5700_to_5214 | 485.7 MHz (M = 7) | 9 | as above |
| hop_during_calibrate | to 5.3 GHz, then to 5.4 GHz while the first hop calibrates; G rescaled from its value at the second write | 2 | band, acquire, calibrate, then the same again |
| hop_5400_to_5500_integer | to an integer channel | 2 | band, acquire, locked |
| hop_5500_to_5750_two_bands | two bands up (M = 2) | 3 | band, acquire, calibrate, trim, locked |
| hop_5750_to_5800_trim_railed | 50 MHz, with the sense flop's offset stepped as the trim search starts | 2 | band, acquire, calibrate, trim, locked |
| hop_5800_to_5900_trim_whole | 100 MHz, with a larger step of the offset | 2 | as above |

A hop within two bands must leave acquire within 1300 cycles plus 576 for each count and reach locked within 5652 cycles, which is three counts, acquire's 1300 cycles, one calibrate window and the short trim search. Every hop to a fractional channel must take exactly three trim steps of 64 and 128 cycles, and a hop to an integer channel none. In hop_5750_to_5800_trim_railed the sense flop's offset steps as the trim search starts, so that the decision point lies 8.5 trim steps above the search's base, beyond its eight codes. The first search must end at its top, the second must find the point within 2 trim codes of the rest point, and the whole search must not run, so the case takes exactly six trim steps (1152 cycles). In the run the offset stepped by −2.75 ps and the second search found trim 13 where the rest point wants 14. hop_5800_to_5900_trim_whole puts the point 14.5 trim steps above the base, beyond the second search as well, so both short searches must end at their top and the whole search must find the point, in exactly eleven trim steps (2112 cycles). In the run the offset stepped by a further −4.50 ps and the whole search found trim 22 where the rest point wants 23. In every case the monitor checks at each rising edge that track is high exactly while the state is locked.

Two cases give the ring of tb/lz_loop_model.sv a slow second input. It integrates vtune against vmid into a relative frequency shift while track is high, scaled by the band's own tuning so that vtune returns to vmid with the time constant slow_tau, holds while track is low, returns to zero while enable is low and stops at ±25 %. The other cases run without it (doc/failures/logic-track-ramp-table-margin.md). The testbench's ring tunes linearly up to the supply, beyond the control window, so the drift is taken larger than the ring reaches from its lock point, 16 % against about 14 % at 5.0 GHz on the tt table.

| case | what it holds |
|---|---|
| drift_tracked_5000 | a start into acquire at 5.0 GHz, then with slow_tau 5 µs the ring's frequency falls 16 % over 25 µs; no state changes, track reads 1, loss_of_lock stays clear, vtune stays within 150 mV of vmid (the control window), and 5000 cycles after the drift vtune is within 15 mV of vmid and the count is exact |
| drift_untracked_5000 | the same drift with track forced low by the testbench; the time and the drift at which lock is lost are printed and not checked |

| figure | value |
|---|---|
| vtune against vmid at lock, largest during the drift, 5000 cycles after it | −28.8, 77.4 and 9.7 mV |
| shift of the second input at the end | 14.43 % |
| with track forced low, lock lost after | 22.5 µs, at a drift of 14.4 %, with vtune at the supply |

The lag of vtune behind the drift is the drift rate times slow_tau, so a drift of 8 % over 100 µs with a time constant of 20 µs leaves half the lag of these cases, which run the faster pair to save processor time.

The code table has seventeen more:

| case | what it holds |
|---|---|
| table_step_tt_5100 | segments from code 128 up 8 ps late, fine bits 3 and 5 off by +0.8 and −1.5 ps, a cold start with G 5 % below the straight line's gain; the residue settles within 2 ps within 4096 cycles of locked and stays there for 2048 cycles |
| table_anchor | over the same run, every cycle of acc = M − 1 carried the table's lift as its code, the anchor's entry held code 0, and the table was never lifted |
| table_reseed_5100_to_5700 | a divide write empties the table, the codes in band follow the rescaled G, and the table settles again after the relock |
| table_code_limit | the code limit set 12 below the largest code for 4096 cycles: no code above it, the clamped entry's code unchanged, lock held; after the limit is raised the table settles again |
| table_step_ss_hot_5100 | as the first, with the ss_hot table and the 8 ps step at code 64 |
| table_step_tt_5100_low, _high | the tt step, started into acquire on the nearer band with G 10 % below and above the fitted gain |
| table_step_ss_hot_5100_low, _high | the same with the ss_hot step |
| table_gap_tt_5100, _high | segments from code 64 up 8 ps late with the same fine-bit errors, so that the ideal delay of acc = 2 falls into the gap at code 64; a cold start with G 5 % below the straight line's gain, and a start into acquire with G 10 % above the fitted gain; the table must be lifted, and settle as in table_step_tt_5100 with every anchor cycle at the lift |
| table_gap_tt_5100_wide | segments from code 128 up 16 ps late, the largest boundary step of the lz_dtc mismatch seeds at tt, with acc = 0 in the gap; started into acquire with G 5 % below the fitted gain |
| pattern_tt_6300_low | a segmented delay line of seed 3 scaled to 9 ps of INL over codes 0 to 511 with the tt DTC step, at 6.3 GHz, G 10 % below the fitted gain; the line must rise at every code, and the residue must stay within the zone width once settled |
| pattern_ss_hot_6300_high | seed 3, 15 ps over codes 0 to 211 with the ss_hot step and code limit, at 6.3 GHz, G 10 % above |
| pattern_ff_cold_4100_low | seed 3, 4.5 ps over codes 0 to 511 with the ff_cold step, at 4.1 GHz, G 10 % below |
| table_drift_ss_hot_6300, table_drift_tt_5100 | the bench's nominal line, started into acquire with G at the fitted gain; once the table has settled, the sense flop's offset steps by +2.0 ps and then by −3.5 ps, 2048 cycles each, so that every edge moves against the decision points at once; no code may change, the zone trim must follow the anchor the right way, and the residue must not grow |

Every table case also reads the table through the register port and checks fit_sum and fit_norm against the codes it holds. A segmented pattern gives each boundary between coarse segments a step that is off by a draw from −0.5 to 1.5 units, cumulated into segment offsets, and each fine bit a weight error of up to 0.05·√weight DTC steps, all scaled to the INL wanted (the largest distance from the line through code 0 and the code limit). The draws come from a linear congruential generator seeded with the case's seed, so every run holds the same line. The three sizes are the top of the INL that the seeded mismatch runs of lz_dtc gave at each corner (3 to 9 ps at tt, 8 to 15 ps at ss_hot, 1.6 to 4.5 ps at ff_cold), and the channels are ones where no code in use falls on a long boundary step.

| figure | value |
|---|---|
| checks, failures, missed cases | 3024, 0, 0 |
| cold start to locked, tt channels | 10.5 µs (integer) to 17.8 µs |
| cold start to locked at 5.1 GHz, ss_hot and ff_cold tables | 21.9 and 26.0 µs |
| cold start to locked at 5.1 GHz with the tt step and G 5 % low | 21.9 µs |
| start into acquire to locked, step and pattern cases | 17.2 µs (13.1 µs with G at the fitted gain) |
| G against the fitted gain, every case (gain_fit_error_pct) | −0.38 to +0.48 % |
| G against the fitted gain, 8 ps step from 10 % below and above | −0.23 to +0.09 % (tt), −0.19 to 0.00 % (ss_hot) |
| G against the fitted gain, segmented patterns | −0.20 % (tt), −0.03 % (ss_hot), −0.10 % (ff_cold) |
| G against the straight line's gain, same cases | −2.62 to −2.19 % (step), −4.62, −0.21 and −5.46 % (patterns) |
| residue once the table settled, 8 ps step, largest (table_residue_ps) | 1.38 ps (ss_hot table) |
| residue once the table settled, patterns, largest (pattern_residue_ps) | 0.69 ps (0.59, 0.69 and 0.68 ps in zones of 1.5, 2.5 and 1.0 ps) |
| residue once the table settled, gap cases | 0.65 ps (8 ps gap), 0.90 ps (16 ps gap), one lift each |
| residue before and after the drifts | 1.64 ps (ss_hot), 0.73 ps (tt), no code moved |
| cycles from locked until the residue stays within 2 ps, largest (table_cycles) | 1536 (16 ps gap) |
| CPU time of the bench, logic testbench and reset test (bench_cpu_s) | 137 s at a load average of about 5 on the shared machine (up to 181 s in other runs of the same tree), of which the channel change cases with their cold start take 10 to 14 s and the drift cases about 7 s |

These come from one run of the logic bench (`LIZENDO_CORNER=tt python -m lizendo.bench logic`, Icarus 13, zero-delay RTL with the behavioural loop).

### Survey by hand

`vvp lz_ctrl_tb.vvp PLUSARGS +survey=CORNER [+survey_seed=S +survey_inl=PS]` runs the 20 fractional channels of the raster at M = 5 at one corner, each started into acquire on the nearer band with G 10 % below or above the fitted gain, and prints one line per channel with G against the fitted gain, the residue over 2048 cycles after 2048 cycles of locked, and the codes of acc = 0 to 4 beside those of G's line. PLUSARGS are those of lizendo.logic.loop_plusargs. The integer channels have no fractional error to cancel. Ten surveys ran, on the bench's nominal line (INL 1.26, 1.11 and 0.70 ps) and on the segmented patterns of seeds 3 and 8 at tt, 3, 8 and 9 at ss_hot, and 3 and 9 at ff_cold:

| corner | line | G against the fitted gain | residue, largest | channels over 2 ps |
|---|---|---|---|---|
| tt | nominal | −0.49 to +0.10 % | 1.19 ps | none |
| tt | seed 8, 3 ps | −0.36 to +0.13 % | 1.40 ps | none |
| tt | seed 3, 9 ps | −0.34 to +0.10 % | 10.93 ps | 5.1, 5.2, 5.3 GHz |
| ss_hot | nominal | −0.49 to +0.26 % | 1.65 ps | none |
| ss_hot | seed 8, 8 ps | −0.51 to +0.24 % | 7.95 ps | 4.4, 5.8, 5.9 GHz |
| ss_hot | seed 9, 12 ps | −0.38 to +0.15 % | 9.96 ps | 4.2, 4.4, 5.8, 5.9 GHz |
| ss_hot | seed 3, 15 ps | −0.47 to +0.47 % | 24.76 ps | 10 of 20 |
| ff_cold | nominal | −0.24 to +0.14 % | 1.18 ps | none |
| ff_cold | seed 9, 1.6 ps | −0.25 to +0.07 % | 1.41 ps | none |
| ff_cold | seed 3, 4.5 ps | −0.21 to +0.08 % | 5.44 ps | 4.6, 4.7 GHz |

Every run locked through calibrate with cal_done and no odd loop event. The residues of 5 to 25 ps belong to channels where a code in use falls on a boundary step of the pattern longer than the zone, which no whole code serves (see Settled table); elsewhere the largest is 2.32 ps (ss_hot, seed 8, 5.8 GHz), within its zone of 2.5 ps, and 3.06 ps (ss_hot, seed 9, 5.9 GHz), in a zone widened to 3.5 ps. At ff_cold seven of the 60 channels ended 0.1 to 0.4 ps above their zone of 1.0 ps (largest 1.41 ps, seed 9, 5.8 GHz), which is not traced yet. At ss_hot the zone is 5 trim steps, 2.5 ps, because one DTC step is 2.1 ps, so a table of whole codes holds the residue within 2.5 ps and not within 2 ps on every channel. A zone of 4 trim steps needs a DTC step of at most 1.88 ps at ss_hot, about 242 usable codes in place of 212 over the same 455 ps, and the boundary steps need to stay within about one DTC step. Both are properties of lz_dtc. These come from the surveys run by hand on an earlier tree, before the anchor decided at the zone's centre (Icarus 13, zero-delay RTL with the behavioural loop).

Two of the ss_hot surveys were run again on the present tree, with the RTL before and after the anchor decided at the zone's centre (Icarus 13, zero-delay RTL with the behavioural loop, the filter of lz_lf with R2 and R3 of 3.1 kΩ):

| line | anchor anywhere in the zone | anchor at the centre | channels that changed |
|---|---|---|---|
| nominal | 2.34 ps largest, 4.4 GHz over 2 ps | 2.34 ps largest, 4.2, 4.4 and 4.9 GHz over 2 ps | 7 worse by 0.17 to 0.94 ps, 1 better by 0.05 ps |
| seed 8, 8 ps | 2.26 ps largest, 4.4 GHz over 2 ps | 1.87 ps largest, none over 2 ps | 3 worse by 0.19 to 0.53 ps, 5 better by 0.06 to 0.99 ps |

G against the fitted gain was the same in both (−0.25 to +0.17 % and −0.30 to +0.12 %), because only the locked table changed. Every residue lies within the zone of 2.5 ps. A line whose edges all lie within the zone around the centred anchor is kept as seeded. A line that fits the zone only with the anchor off its centre has the entries that lie more than half a zone from the anchor moved to the codes nearer it, which can widen the spread against the other entries. At 4.3 GHz on the nominal line that moved acc = 2 from 44 to 45 and the residue from 1.18 to 1.88 ps, and the largest loss was 0.94 ps (4.9 GHz, 1.19 to 2.13 ps).

tb/lz_ctrl_reset_tb.sv drives every input, asserts rst_n with the clock stopped, runs four cycles in reset and eight after release, and then walks the sequencer through every state. It writes enable and runs bias and band, makes a refused and an accepted divide write, starts into acquire with div rising once a cycle and early held high while the trim is above 12, so that acquire, trim and calibrate pass to locked with cal_done and the code table runs, makes a divide write in locked that hops through band, acquire, calibrate and the short trim back to locked, lets the counts miss so that lock is lost, starts into acquire again with div at half rate until hold, leaves hold with a divide write, starts into locked and writes enable low. It reads every address at each sample after both clock edges. reset_unknown is the number of output bits (rdata at any address counted once per bit) that were x or z in any sample, and reset_states is the number of states read back from the status register. The bits of a sample are searched only when their reduction is x, which any x or z bit makes it.

| figure | value | limit |
|---|---|---|
| reset_unknown | 0 | 0 |
| reset_states | 8 | |
| reset_samples | 53620 | |

These come from the reset test in the same run of the logic bench (zero-delay RTL, no corner applies).

The RTL compiles in Icarus, passes `verilator --lint-only -Wall` without a warning, and synthesises in yosys (read_slang, synth) without a latch, to 13279 cells with the hops, track and the hop's second short trim search (13222 before that search, 12768 before the hops). model/lz_cosim.sv builds with it through `ngspice vlnggen`.

tests/faults/lms_regressor_sign.patch is a planted fault that swaps the sign of the regressor. With it, the sign-sign LMS that runs with the code table off walks G away from the ideal gain on a fractional channel, calibration ends with cal_fail, and the cases lms_pairing_* miss.
