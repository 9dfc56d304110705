# Scattered cutoff in the model

## Case

The first cutoff runs of the model stepped the input median of a 20 mV sine between -2.25 and
+3.75 mV on the linear test table (1.5 mV a code, thresholds at (code - 31.5) × 1.5 mV). The time
constants of single steps ran from 4.5 to 62 cycles, and fc came out at 38 times the equation.
With slow mode set from the start the steps still ran from 777 to 1325 cycles against 1340
expected, and the ratio was 1.23.

## Cause

Two faults. The bench set slow mode only at a listed cycle and never when that cycle was 0, so the
first runs were in fast mode. Then both levels fell exactly on a code's threshold (codes 30 and
34). With the threshold of the present code equal to the median, the signs balance anywhere in
the 64 counts of that code, so the fine code parks at a random point of a one-code dead band and
both ends of each step are uncertain by up to a code.

## Fix

Slow mode (and hold) now apply from the listed cycle on, 0 included. The levels are placed midway
between two thresholds (codes 29/30 and 33/34 at 20 mV, 30/31 and 32/33 at 10 mV, around the
midpoint of codes 31 and 32). The loop then locks at a code boundary with a restoring force on
both sides. Single steps agree within about 5%, and the ratio is 0.99 to 1.02 at both amplitudes.
