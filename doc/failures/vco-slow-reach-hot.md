# Slow input: too little upward reach at 125 °C and low supply

## Seen

The first slow input copied the vtune pair of lz_vco at 1.5 times its size (nmos 27 fins with 533 Ω, pmos 33 fins with 320 Ω) with the floor resistor unchanged. The lock band at vmid was run at the corner's process under every drift condition (vco.drift_runs, schematic, slow input at 0.1 V, vdd/2 and vdd − 0.1 V). At tt, band 30 ran at 5.360 GHz at −40 °C and 0.735 V and at 4.856 GHz at 125 °C and 0.665 V. From the hot, low-supply point the slow input raised the frequency by only 11.0 % at its top, while a part locked cold at the high supply that then heats needs +10.4 % for the drift alone and about one more percent for the band search's offset from vmid. The downward reach from the cold end was −21 %, far more than needed. The same pair also moved the tt band at vmid by +1.0 % against the ring without it (5.119 against 5.067 GHz).

## Cause

The nmos half of the pair carries the upward reach, and at 0.665 V its gate reaches only 0.565 V, so its current saturates against the degeneration. The pmos half is strong at the bottom of the range. At vdd/2 the nmos carried 28.5 µA and the pmos put back 14.7 µA, so 13.8 µA more flowed in the ring's mirror (operating point at tt).

## Fix

The nmos half is 2.5 times ntn (45 fins, 320 Ω) and the pmos half equals ntp (22 fins, 480 Ω). The floor resistor went from 320 to 335 Ω to take back the net current at vdd/2. At tt the upward reach at 125 °C and 0.665 V is now +16.2 % and the downward reach at −40 °C and 0.735 V is −17.3 %, against +9.7 % and −8.9 % for the drift of the final ring. At ss and ff they are +16.8 % and −16.8 % against +9.2 % and −8.4 %, and +15.8 % and −17.8 % against +9.3 % and −8.5 %. The band at vmid moved by −0.06 % at tt against the ring without the slow input (drift runs by hand, schematic).
