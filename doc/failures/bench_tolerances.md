# Simulator tolerances of the mixed-signal slicer benches

## Case

With `.option method=gear` and the default reltol, the range bench stopped with "timestep too small"
at a decision. With `rshunt=1e12` it ran, but the thresholds at codes 0, 32 and 63 differed by about
2 mV from a run at reltol = 1e-4. At reltol = 1e-4 the range and offset benches still stopped now and
then with "timestep too small" exactly at a falling clock edge (typical at 7.125 us, ss at 7.775 and
10.775 us), with every node quiet at that instant. Trapezoidal integration failed earlier.

## Cause

The decision rests on a P-Q difference of a few mV on a 0.7 V swing, and at reltol = 1e-3 the truncation
error allowed on P and Q is of that order. The failures at the clock edge went away when the kit
flip-flop that loaded the held second slicer's sign was taken out, with everything else unchanged; its
stacked internal nodes float in some states. A 25 ns maximum step made the failures more frequent.

## Fix

The slicer benches run at `method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-17` with a 5 ns maximum step,
and a kit buffer (sg13g2_buf_1, 1.4 um of gate against 0.84 um for the flip-flop's D input) stands for
the capture flip-flop on each sign. The cost of reltol = 1e-4 is about twice the CPU time.
