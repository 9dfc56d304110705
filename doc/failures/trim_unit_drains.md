# Trim current that remembered the previous cycle

## Case

With the clocked latch stage in place, the thresholds still came out at -62.7 and +64.6 mV at codes 0 and 63
(static: -47.8 and +47.8 mV), and the local steps at the +-34 mV codes were 2.4 to 2.5 mV against 1.67 mV
at the centre.

## Cause

After each decision P and Q kept falling to about 0.15 V, which pulled the cascode sources and the unit
drains to ground. The 0.5/40 units in triode have a drain capacitance of some pF, so their drains and the
reference gate recovered over tens of ns and were not back at their bias when the next evaluation began.
The trim current during the decision then depended on the code and on the previous cycles.

## Fix

The slicer ends its own evaluation: once the latch stage has decided, a set-reset latch precharges P and Q
again and cuts the latch tail until the next reset. P and Q now never fall below about 0.45 V, the unit
drains stay within a few mV of their bias, and the transient step agrees with the static step within
4% at typical and ff (7.5% at ss, still open).
