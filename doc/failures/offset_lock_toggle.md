# Offset lock that ended off its toggling pair

## Case

After the trim DAC grew to 324 devices, the offset bench at ff_85C_1v32 with -34 mV at the input
(nominal, no mismatch) held code 5 after its 36 fast and 132 slow cycles, with a residual of 1.315 mV.
The search one code up gave a threshold 0.105 mV below the level, so the loop would still have
stepped to code 6: the lock had not ended in a toggle, and the residual was that of the code next to
the pair. A first cut of the shorter sequence (a fixed 92-cycle lock with the speed request passed at
a turn of the code) held code 4 at the same corner, 2.385 mV off, with the codes of the last lock
cycles 3, 4, 4, 4 and no step back.

## Cause

With an ideal slicer the fast limit cycle on a DC level runs h-1, h, h+1, h+2 around the pair h/h+1
(two cycles of loop delay), so slow mode started at a turn sits in the pair, and a behavioural
model in Icarus toggled in the pair for every target. On the transistors at ff_85C_1v32 the fast
ramp from 32 went down to code 3, turned at 5 and came back to 3: while the code moves every cycle,
the slicer decides as if the threshold lay one to two codes away from the one that the searches find
with the code held. Slow mode then starts one to three codes from the pair and needs 64 cycles for
each code after the first 32, which neither the fixed 132-cycle slow lock nor the 92-cycle cut
allowed for.

## Fix

The bench logic (offset_cosim) then ended the lock when it had seen the code step to a neighbour and
straight back in slow mode, and gave it at most 240 cycles, enough for three codes after the
first slow step. It then runs the held search, the bump and the second search, and stops the clock.
The deck checks that the 14 cycles before the hold hold two adjacent codes with at least two changes
and that the held code is one of them, and fails the run otherwise or when the logic reports no
toggle. The Icarus bench tests/sv/offset_lock_tb.sv covers every target pair from code 32, with and
without a one-cycle lag of the applied code, and a level beyond the range that must be reported.

## In the whole run

The first whole run of the new sequence (run P, `signoff run signoff/newtap.toml` on the present
netlists) failed the deck's toggle check in 6 of its 69 runs: ff_85C_1v32 seeds 7, 13 and +34 mV,
ss_m40C_1v08 +34 mV and typ_27C_1v20 seed 14 ended with one change in the 14 cycles before the
hold (codes c and c+1), and ff_85C_1v32 seed 9 held code 63 with no change, its threshold at
code 63 (+8.89 mV) still below the +10 mV level. The logic's end of lock (a step to a neighbour and
back) and the deck's check (two changes in 14 cycles) do not agree, and the seed-9 case is a slicer
whose offset before trim (-39.7 mV at code 32) leaves the +10 mV level outside the trim range
(doc/failures/offset_before_trim_spread.md). The logs of the five toggle-check failures show one cause. In each, the last fast steps ran one
code past the pair (for example 36 up to 40 at ff seed 7), the code sat there for the 33 cycles that
slow mode takes from the middle of its low bits, and then stepped back one code, to the code that
fast mode had left. The logic took that single slow step for a toggle, since the code had come back
to the code before its last change, and held; the deck saw one change in its 14 cycles.

| Run (run P) | Lock codes, last fast steps to the hold | Changes in the last 14 cycles |
|---|---|---|
| ff_85C_1v32 seed 7 | 36 37 38 39 40, 40 for 32 cycles, 39 | 1 |
| ff_85C_1v32 seed 13 | 47 46 45 44 43, 43 for 32 cycles, 44 | 1 |
| typ_27C_1v20 seed 14 | 44 43 42 41 40, 40 for 31 cycles, 41 | 1 |
| ff_85C_1v32, +34 mV | 56 55 54 53 52, 52 for 31 cycles, 53 | 1 |
| ss_m40C_1v08, +34 mV | 58 57 56 55 54, 54 for 32 cycles, 55 | 1 |

## Second fix

The end of lock and the deck's check are now one rule: the logic ends the lock only on a step to a
neighbour and straight back with both steps in slow mode (slow_step in offset_cosim), which is a
toggle inside the pair and puts two changes in the 14 cycles before the hold. The deck's check is
unchanged.

tests/sv/offset_lock_tb.sv now applies the deck's check to the 14 cycles before every hold, and its
slicer model can lag by two cycles as well as one while the code moves. On the 1,713 cases (three
lags, 63 target pairs, three positions in each pair, three threshold tables, and the planted 2 mV
steps) the earlier end of lock fails 1,070 of them on the deck's check, and the present one none;
the level beyond code 63 is the one listed miss, reported as untoggled.

The run P deck of ff_85C_1v32 seed 7, rerun with the new logic (and a trace of its state), no longer
holds after the first slow step: the code sat at 40 for 33 cycles, 39 for 64 and 38 for 64, then
toggled 37, 38, 37 and held 37 at cycle 205, with a residual of 1.465 mV and a held step of 1.54 mV.
The fast limit cycle had run three codes past the pair, so the slow walk back took 161 cycles; the
lock is now given at most 300 cycles (one code more than this case needs), which puts the end of the
sequence at cycle 350 and the deck's stop at 356. The longest sequence in the Icarus bench is the
level beyond code 63, 350 cycles. The whole run after this fix is in the README's results.
