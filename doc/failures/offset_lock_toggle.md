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

The bench logic (offset_cosim) now ends the lock when it has seen the code step to a neighbour and
straight back in slow mode, and gives it at most 240 cycles, enough for three codes after the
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
(doc/failures/offset_before_trim_spread.md). Open: the end of lock and the check are to be made one
rule, and the cases stay failed runs on the pending list meanwhile.
