# End measurements of a long model run fell past its last point

## Seen

The forward and backward sweeps at tt over three channels (98.3 µs each) ran to the end and wrote edges.vcd, but every end measurement failed with `find(AT) : out of interval`, so the run raised. The log echoed the measurement time as 9.834400e-05, which is the stop time itself, while the deck asked for 1 ps before it.

## Cause

ngspice reads the time of a meas in .control to six significant digits. Above about 10 µs, 1 ps before stop rounds onto stop, and the last time point can fall a little short of it. The 40 µs cold start had passed by chance.

## Fix

end_probe puts the end measurements 1 ps before stop rounded down to six significant digits. Runs shorter than 10 µs keep their old measurement time. A pytest case checks the printed time at 0.84, 40.04, 98.344 and 819.24 µs. The sweep has not been run again with the fix; its channels were judged from the edges.vcd that each run wrote.
