# lz_cp: up current falls at the top of the window

## Seen

At tt the up current at 0.50 V was 94.4 µA against 98.4 µA down, a mismatch of 4.2%, while the two matched within 0.3% at vmid.

## Cause

The replica amplifier cannot pull the source gate below about 0.29 V, because its output sits above the tail of the slvt pair. At the top of the window the 48-fin source and the 16-fin switches needed a lower gate voltage, so the amplifier railed and the dummy node settled 28 mV below the output.

## Fix

The source has 96 fins and the pmos switches 24, so the gate stays near 0.34 V at the top of the window. The mismatch at code 2 is now 0.56% at tt and 1.2% at ss_hot.
