# CPU time of the offset bench

## Case

With the trim DAC at 324 devices, one offset run at the nominal draw took 607 s of CPU at
ss_m40C_1v08 with +10 mV at the input and 800 s at ff_85C_1v32 with -34 mV, so the bench's 69 runs
in CI (20 seeds at three corners and the -10, +34 and -34 mV rows at each corner) needed more than
11 CPU hours against the 75 minutes on 8 cores that both configurations must share.

## Cause

The PSP device evaluations set the time, so it follows the count of accepted time points. The old
sequence ran 166 clock cycles after its start-up at ±10 mV and 228 at ±34 mV: a 15-decision search
over ±163.84 mV at code 32, a fast lock of 36 cycles, a slow lock of 70 or 132 cycles, and two more
15-decision searches. The deck counts its points by phase; at ss_m40C_1v08 with +10 mV:

| Phase | Cycles | Time points | Points a cycle |
|---|---|---|---|
| start-up, clock held, 5 ns maximum step | | 2,353 in 10 µs | |
| reset and search at code 32 | 18 | 4,826 | 268 |
| lock | 58 | 15,303 | 264 |
| of which 2 ns after each falling edge | | 8,083 | 139 |
| of which 2 ns after each rising edge | | 4,810 | 83 |
| hold, held search, bump, bumped search | 27 | 7,230 | 268 |

The decision and precharge after the falling edge and the reset, logic and bridges after the rising
edge take 222 of the 264 points of a cycle; the remaining 46 ns take 42, several times what the
5 ns maximum step alone would force. The edges set the points, so the CPU time follows the cycle
count, and reltol 1e-4 stays (doc/failures/bench_tolerances.md).

## Fix

The sequence is cut to what its figures need. The searches take 13 decisions over ±40.96 mV at
code 32 (the largest offset before trim in 60 runs was 13.3 mV) and 11 over ±10.24 mV about the
level for the held and bumped thresholds, five times the residual limit; one that rails fails the
run. The lock ends when the code has stepped to a neighbour and back in slow mode, rather than after
a fixed count, which also makes every lock end in a true toggle (doc/failures/offset_lock_toggle.md),
and the run stops when the last search is done. The start-up is 10 µs, past the 7 µs of reset that
the port table asks for, at a cost of about 800 points.

| Run, nominal draw | Cycles | Time points | CPU s | before_mv | residual_mv | held_code | bump_dir | held_step_mv |
|---|---|---|---|---|---|---|---|---|
| ss_m40C_1v08, +10 mV, old sequence | 166 | 45,956 | 607 | 0.855 | 0.485 | 38 | 1 | 1.42 |
| ss_m40C_1v08, +10 mV, new sequence | 103 | 29,713 | 395 | 0.855 | 0.485 | 38 | 1 | 1.42 |
| ff_85C_1v32, -34 mV, old sequence | 228 | 61,678 | 800 | 0.625 | 1.315 | 5 | 1 | 1.21 |
| ff_85C_1v32, -34 mV, new sequence | 121 | 34,144 | 386 | 0.655 | 1.115 | 5 | 1 | 1.12 |

At ss_m40C_1v08 the figures are equal to the last digit. The old run at ff_85C_1v32 had not ended
in a toggle: it held code 5 while the threshold at code 6 lay 0.105 mV below the level. The new run
toggles between 5 and 6 and holds 5, but its thresholds at codes 5 and 6 lie 0.20 and 0.11 mV above
the old ones, so the residual is 0.2 mV smaller, twice the 0.1 mV that simulator options moved a
threshold at this corner (doc/failures/ff_timestep_stop.md). A run with the 6 µs start-up gave
1.105 mV, so the trim reference's settling is not the cause; the searches (11 decisions about the
level against 15 from 0 V) and the history of the code before them differ, and which of them moves
the threshold is open. before_mv moved by 0.03 mV with the later start of the search at code 32.

The CPU time of a run now depends on how far the lock starts from its pair. The 60 mismatch runs
at +10 mV, whose codes lie near 32, are the ones that gain most; a lock that lands three codes from
its pair after the fast ramp takes about 200 more cycles. No whole CI run has been made with the
new sequence, and the 69 runs still take several CPU hours, so the CPU budget stays open.
