# lz_ctrl

lz_ctrl is the synthesisable SystemVerilog controller of Lizendo. It is clocked by the 500 MHz reference and holds the register block, the start field, the first-order accumulator that drives the divider's modsel, and the DTC code that cancels the fractional phase error. Registers, the state and the loaded gain are held in flops on the rising edge of clk. The accumulator, modsel and the DTC code are held in flops on the falling edge, so a new code and modsel are settled half a reference period before the rising edge that uses them. rst_n is an asynchronous active-low reset, and every output is known while it is asserted.

The sequencer (bias wait, band search, acquire timeout, calibration with the LMS, lock and loss-of-lock detection) and the Gray counter on div are not built yet. Until they are, a write of enable alone moves the logic from reset to bias, where it holds with the ring and bias powered and preset high, and only the start field enters the loop states.

## Ports

| port | direction | width | meaning |
|---|---|---|---|
| clk | in | 1 | 500 MHz reference |
| rst_n | in | 1 | asynchronous reset, active low |
| addr | in | 4 | register address |
| wdata | in | 16 | write data |
| write | in | 1 | write strobe, sampled on the rising edge of clk |
| rdata | out | 16 | read data, combinational from addr |
| early | in | 1 | sense flop of the PFD, high when div leads ref_d (not used yet) |
| div | in | 1 | divider output for the frequency count (not used yet) |
| enable | out | 1 | powers bias and ring |
| preset | out | 1 | holds the filter at vmid and the PFD in reset |
| band | out | 6 | VCO band code |
| modsel | out | 3 | divide ratio minus 8 |
| dtc | out | 9 | DTC code |
| icp | out | 2 | pump current, (2 + icp) times 25 µA |

## Registers

A register is written on the rising edge of clk when write is high. rdata follows addr without a clock. Addresses 11 to 15 read 0 and ignore writes.

| address | name | bits | field | access | reset |
|---|---|---|---|---|---|
| 0 | control | 0 | enable | read, write | 0 |
| | | 1 | start (reads 0) | write | 0 |
| | | 3:2 | start_state (0 full sequence, 1 acquire, 2 locked) | read, write | 0 |
| | | 4 | lms_enable | read, write | 0 |
| | | 5 | band_manual | read, write | 0 |
| 1 | divide | 3:0 | nint | read, write | 10 |
| | | 7:4 | frac (K) | read, write | 1 |
| | | 12:8 | modulus (M) | read, write | 5 |
| 2 | band | 5:0 | manual band on write, selected band on read | read, write | 32 |
| 3 | pump | 1:0 | icp | read, write | 2 |
| 4 | lms | 2:0 | mu | read, write | 0 |
| 5 | status | 0 | locked | read | 0 |
| | | 1 | loss_of_lock (sticky) | read | 0 |
| | | 2 | cal_done | read | 0 |
| | | 3 | cal_fail | read | 0 |
| | | 4 | lock_fail | read | 0 |
| | | 10:8 | state | read | 0 |
| 6 | gain | 15:0 | LMS gain G | read | 0 |
| 7 | count | 15:0 | last frequency count | read | 0 |
| 8 | start gain | 15:0 | G loaded by the start field | read, write | 0 |
| 9 | code limit | 8:0 | largest DTC code allowed | read, write | 511 |
| 10 | start acc | 3:0 | acc loaded by the start field | read, write | 0 |

G is unsigned with 8 fractional bits, in DTC steps per accumulator unit. The code limit must be set below the largest code that the dtc bench reports at ss_hot, and the reset value of 511 applies no clamp. locked is high in the locked state. loss_of_lock, cal_done, cal_fail and lock_fail are set by the sequencer and read 0 until it is built. count reads 0 until the Gray counter is built. lms_enable and mu are stored for the LMS and have no effect yet.

Writing enable as 0 returns the logic to reset on the next rising edge.

## States

| state | encoding | enable | preset | built |
|---|---|---|---|---|
| reset | 0 | 0 | 1 | yes |
| bias | 1 | 1 | 1 | entered by enable alone; the wait that leaves it is not built |
| band | 2 | 1 | 1 | no |
| acquire | 3 | 1 | 0 | entered by the start field only |
| calibrate | 4 | 1 | 0 | no |
| locked | 5 | 1 | 0 | entered by the start field only |

The accumulator runs in acquire, calibrate and locked. In every other state dtc and acc are held at 0 and modsel at nint − 8.

## Accumulator and DTC code

On every falling edge of clk while the accumulator runs, with acc the value before the edge:

| output | next value |
|---|---|
| dtc | min(code limit, ⌊G·(M − 1 − acc) + 1/2⌋) |
| acc | (acc + K) mod M |
| carry | 1 when acc + K ≥ M |
| modsel | nint − 8 + carry |

The divider captures modsel on its rising edge k and runs 8 + modsel VCO cycles from that edge. The divider edge compared at the second rising edge of clk after an update therefore leads the ideal edge by acc/M of a VCO period, and the code loaded on the falling edge just before that rising edge delays the reference by the matching amount. The code falls as acc rises, and ref_d lags ref by a constant (M − 1)/M of a VCO period when G equals the VCO period divided by M DTC steps.

Channels must keep nint from 8 to 12, frac below modulus and modulus from 2 to 16. The logic forces an illegal field to a legal value so that the residue M − 1 − acc never wraps. A modulus below 2 is taken as 2 and one above 16 as 16. A frac not below the modulus is taken as 0. An acc not below the modulus (a start acc out of range, or a modulus lowered while running) is taken as 0. modsel saturates at 0 and 7.

## Start field

A write to control with enable, start and start_state 1 (acquire) or 2 (locked) enters that state on the same rising edge. band is loaded from register 2, G from register 8 and acc from register 10, enable rises and preset falls. The following falling edge makes the first accumulator step from the loaded acc, so valid modsel and dtc are present and preset is low at the first rising edge after the write. A write with enable and start_state 0 or 3 enters bias, or stays there, until the sequencer is built. A transistor deck uses this to start the ring while the PFD is still held, and releases preset with the start field just before the first reference edge.

A transistor deck writes registers 1, 2, 3, 8, 9 and 10 with a few fast clock edges and writes control last. The start write must be the last rising edge before the reference starts, because the accumulator steps on every falling edge after it.

G changes only when the start field loads it, so it is unchanged on integer channels (K = 0) in every state.

## Verification

`python3 -m lizendo.bench logic` compiles the RTL with each testbench in Icarus (iverilog -g2012) and runs it in vvp. It fails on a compile error, a crash, a testbench that stops before $finish or a missing count, and prints failures, checks and reset_unknown.

tb/lz_ctrl_tb.sv closes the loop around a model of the divider and the DTC. The VCO is taken as locked at (N + K/M) times the reference, each divider period is 8 + modsel VCO cycles with modsel sampled at the divider edge, and the DTC delays the reference edge by 0.6 ps a step. G is the ideal value rounded to 8 fractional bits. Every cycle it checks the following:

- The divider edge and the delayed reference edge agree within one DTC step.
- dtc equals the code that the bench computes from its own accumulator and never exceeds the code limit.
- The code rises when the divider edge moves later against the reference and falls when it moves earlier.

The bench makes 16 starts on channels with N = 8 to 12 and K/M = 0/5, 1/5, 2/5, 3/5, 4/5, 3/7, 5/16, 15/16 and 1/2, with various start values of acc, six of them into locked. Two run with a code limit below G·(M − 1), and two at 5.1 GHz write their registers with a 200 ps clock before the reference starts, as a transistor deck does. At the first rising edge after each start the bench checks that every output is known, preset is low, enable is high, and modsel, dtc, band and the status match. It also checks register read-back, that read-only registers ignore writes, that start_state 0 and 3 enter or keep bias, that G reads unchanged over 300 cycles of an integer channel in acquire and in locked, and that a write of enable as 0 returns the outputs to reset values.

tb/lz_ctrl_reset_tb.sv drives every input, asserts rst_n with the clock stopped, runs four cycles in reset and eight after release, and reads every address at each sample. reset_unknown is the number of output bits (rdata at any address counted once per bit) that were x or z in any sample.

| figure | value | limit |
|---|---|---|
| checks | 4263 | at least 200 |
| failures | 0 | 0 |
| reset_unknown | 0 | 0 |

These come from `signoff sim signoff/lizendo.toml logic --corner tt` (zero-delay RTL in Icarus 13, no corner applies).

Both testbenches were also run on copies of the RTL, kept outside the project, that each hold one fault. The loop bench failed with the code slope reversed (1755 failures), the code taken from the acc after the step (1651), the start acc not loaded (1168), no clamp (121), no carry into modsel (829), no rounding (225), preset released one edge late (16) and G stepping on an integer channel (693). The reset test counted 9, 4 and 16 unknown bits with the reset of dtc, icp and G left out.
