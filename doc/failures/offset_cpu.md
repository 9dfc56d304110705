# CPU time of the offset bench

## Case

One run of the offset bench (reset, search, fast and slow lock on +10 mV, hold, two searches, then the
same on -10 mV: 410 cycles after 6 us of settling) takes about 460 s of CPU at typical, against the 30 s
a run that 20 seeds at three corners in 30 CPU minutes allow.

## Cause

The deck holds about 150 MOS instances (PSP), and each 50 ns cycle takes about 240
accepted time points at reltol = 1e-4: 145 in the 2 ns after the falling edge (evaluation, decision,
precharge of P and Q) and 70 after the rising edge (reset, logic and bridges). At reltol = 1e-3 the
thresholds moved by 2 mV, so the tolerance cannot be relaxed.

## Fix

Open. The slow mode was kept at 132 cycles (100 after the first slow step). Halving the run by dropping
the -10 mV lock, and cutting slow mode to about 70 cycles, would bring a run to about 200 s, still six
times the allowance.
