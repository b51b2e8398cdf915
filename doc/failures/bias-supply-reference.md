# lz_bias: Icp·R2 followed the supply

## Seen

The pump bench gave Icp·R2 at +1.16 % at tt, −4.40 % at ss_hot and +6.64 % at ff_cold against the design product of 50 µA and R2, so icp_r2 failed at ff_cold.

## Cause

lz_bias set its unit current as vdd/5 across Rset. Rset is of R2's type, so res_scale cancels in the product, but the product follows vdd and uses the whole ±5 % of the supply range before any mirror error. The three figures are the supply factor (1.0, 0.95, 1.05) times a mirror factor of 1.012, 1.006 and 1.016.

## Fix

An rvt and an slvt nmos carry the same current, and an amplifier holds the drain of the slvt device at the diode voltage of the rvt device, so the difference of their gate voltages, set by the two work functions, lies across Rset. The fin ratio of 12 rvt to 10 slvt matches the ratio of their mobilities in the model cards, so the overdrives cancel. Two diode-connected devices at 25 µA, run by hand, gave 0.1198 to 0.1220 V over tt, ss and ff at −40, 25 and 125 °C, against 0.1295 to 0.1332 V with equal fins. Three rvt pmos mirror the current into the core and into the pump's unit device. Icp at vmid is 3.3 % below twice the unit current at tt because the pump's sinks sit below the diode voltage, so Rset is 4.67 kΩ, 4 % below 0.12 V over 25 µA, which centres the corners.

| run (bench pump, schematic) | Icp·R2 error |
|---|---|
| tt | +0.40 % |
| ss_hot | −1.48 % |
| ff_cold | +1.30 % |
| tt, vdd 0.665 V | −0.53 % |
| tt, vdd 0.735 V | +1.17 % |
| ss_cold | −0.08 % |
| ff_hot_low | −1.93 % |
| tt_rc_low, tt_rc_high | −0.96 %, +1.31 % |
| tt at −40, 25, 125 °C (`python3 -m lizendo.pump temperature`) | +0.83, +0.40, −0.48 % |

At tt with the supply stepped, Icp is taken at half of that supply, and most of the change comes from the pump's output conductance over the 17.5 mV that vmid moves.
