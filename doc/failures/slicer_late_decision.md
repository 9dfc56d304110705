# Slicer decided too late for the trim current to count

## Case

The first slicer was a plain StrongARM: the 20 uA tail, the input pair and the trim sinks on P and Q,
and the cross-coupled latch stacked on P and Q. The range bench found the threshold at codes 0 and 63
at -20.5 and +21.1 mV, where the balance of the static currents puts them at -47.8 and +47.8 mV, and a
centre step of 1.28 mV against 1.52 mV static.

## Cause

With only 20 uA to discharge P, Q and the latch nodes, the latch regenerated when P and Q had fallen to
about 0.3 V. By then the trim cascodes and the input pair had left saturation, so the decision came from
the late, nonlinear part of the discharge, where the trim currents no longer flow.

## Fix

The latch became a separate clocked stage (double tail): P and Q drive its two pull-down devices, and its
own clocked PMOS tail lets it regenerate within a few hundred ps once P and Q cross about 0.7 V, while the
pair and the trim sinks still carry their static currents. The range bench then gave -44.2 and +44.4 mV,
a centre step of 1.51 mV and a static step of 1.48 mV.
