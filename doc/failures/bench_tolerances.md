# Simulator tolerances of the mixed-signal slicer benches

## Case

With `.option method=gear` and the default reltol, the range bench stopped with "timestep too small"
at a decision. With `rshunt=1e12` it ran, but the thresholds at codes 0, 32 and 63 differed by about
2 mV from a run at reltol = 1e-4.

## Cause

The decision rests on a P-Q difference of a few mV on a 0.7 V swing. At reltol = 1e-3 the truncation
error allowed on P and Q is of that order.

## Fix

The slicer benches run at `reltol=1e-4 rshunt=1e12` with gear integration. The cost is about twice the
CPU time.
