# Transistor loop drifted with up pulses winning

## Seen

In the first transistor lock runs at tt, vctrl fell by about 5 mV over 100 ns while the up pulses were ten times wider than the dn pulses, and the phase error ran away linearly.

## Cause

The deck starts with uic because the core has no operating point. Under uic a capacitor between two nodes takes its initial voltage from the .ic values of both nodes, and the supply had none, so the 5 pF compensation capacitor of the pump's replica amplifier started as if vdd were at 0 V. Its gate started at 1.07 V, the source device was off, and the 3 µA replica loop needs about a microsecond to recover. Before the .ic values were added at all, the whole pump started from zero with the same result.

## Fix

The deck sets every bias and pump node from an operating point of lz_bias and lz_cp at the lock voltage (lizendo/pump.py, operating_point) and gives the supplies an initial value. The pump then delivers 13.7 fC a cycle for a 255 ps up pulse, as expected.
