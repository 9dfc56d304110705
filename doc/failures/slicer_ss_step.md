# Transient trim step above the static step at ss

## Case

At ss_m40C_1v08 the range bench gives a centre step of 1.515 mV in the transient against 1.410 mV for
the static balance of P and Q (ratio 1.075, against 1.037 at typical and 1.012 at ff), and the local step
at the code that holds +34 mV is 1.056 times the centre step. Both are outside the 5% of NEWTAP design
review DR4 and DR1.

## Cause

Not found yet. The trim cascodes stay saturated through the decision at ss (their sources sit at about
0.34 V), so the early cut-off of the trim current that caused the first failures is not the cause.
Candidates are the later decision of the latch stage at -40 C, where its pull-down devices have a
higher threshold and P and Q fall further before it decides, and the pair's transconductance during
the 0.6 V fall of P and Q against its value at balance in reset.

## Fix

Open. The range and the residual offset at ss still meet their rows (+-46.4 mV; 0.97 mV after a lock
on +34 mV).
