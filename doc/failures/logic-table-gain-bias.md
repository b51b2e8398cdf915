# G off the fitted gain by the anchor's place in the zone

## Seen

The first form of the calibration with the code table ran the locked zone in calibrate, with every counted reading stepping an entry and two stepping the zone, and G following the slope of the table's codes. In runs by hand of the logic testbench G ended +1.33 % from the fitted gain in table_step_tt_5100_high and +1.82 % in pattern_ss_hot_6300_high (an earlier pattern of seed 2 with 15 ps of INL). In the tt case every entry sat one code above the code it took in locked (129, 104, 69, 37 against 128, 103, 68, 36), and the zone had widened to seven trim steps.

A second form held the anchor within one trim step of the zone's centre and opened the zone two trim steps wider than one DTC step, so that every entry still had a code inside it. The ss_hot survey of the 20 fractional channels on the bench's nominal delay line then ended between −2.07 % (6.4 GHz) and +0.93 % of the fitted gain.

## Cause

An entry rests wherever its edge falls inside the zone, and the zone only moves when the anchor leaves it, so the anchor can sit at one edge while the entries sit anywhere. A shift of every entry by d codes against the anchor moves the slope through code 0 by d·Σx/Σx², a third of d at M = 5, which is 2 % of G at ss_hot near 6.4 GHz for d = 0.9. Holding the anchor at the centre removes the shift they share but not the spread of each entry over a zone of one DTC step and two trim steps.

## Fix

Calibrate decides at one point that dithers from −w to +w trim steps around a decision point that follows the anchor, with w about one DTC step, and G follows an average of the table's slope over about 128 cycles. Each entry then wanders over its neighbouring codes with a mean at its ideal real code. The same ss_hot survey ended between −0.72 % and +0.18 % (doc/lz_ctrl.md, Calibration and Code table).
