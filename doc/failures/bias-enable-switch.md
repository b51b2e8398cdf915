# lz_bias: transient stops when enable rises

## Seen

The start-up run at ff_cold stopped 14 ps after enable rose, with "Timestep too small" and the divider node vtap named as the trouble node. Neither a 20 ps maximum step, gear integration nor a smaller node shunt helped, and the run failed in the same way without the pump load.

## Cause

The amplifier tail had an nmos switch in series with its resistor, so the tail and both amplifier drains floated while enable was low. The run fails when that switch closes. The mechanism inside the device model was not isolated further.

## Fix

The switch is removed and the tail resistor goes straight to vss. The amplifier then draws its tail current of about 10 µA while enable is low, and enable still turns the reference off by pulling the pass gate to vdd.
