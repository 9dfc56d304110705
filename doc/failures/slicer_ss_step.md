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

## Lowest P and Q in evaluation

`make power-up` (doc/power_up.md) clocks one slicer at code 63 and one at code 0 with the input at 0
and prints P and Q and the drain-source voltage of each trim cascode through the evaluation. At
ss_m40C_1v08 the latch stage decides (done rises) 0.90 ns after the falling edge, with the loaded
side at 0.41 to 0.44 V and its cascode at 0.13 to 0.16 V, still saturated. P and Q then go on
falling for about 0.13 ns before the precharge catches them, down to 0.27 to 0.29 V, and the loaded
side's cascode drops to 1 to 15 mV, out of saturation. At typical the same points are 0.42 V and
0.20 V, and at ff 0.54 V and 0.34 V, so only ss pulls the unit drains down once a cycle.

| Corner | done (ns) | loaded side at done (V) | its cascode Vds at done (V) | lowest loaded side (V) | lowest cascode Vds (V) |
|---|---|---|---|---|---|
| typ_27C_1v20 | 0.81 to 0.83 | 0.54 to 0.56 | 0.32 to 0.34 | 0.42 to 0.45 | 0.20 to 0.23 |
| ss_m40C_1v08 | 0.90 to 0.92 | 0.41 to 0.44 | 0.13 to 0.16 | 0.27 to 0.29 | 0.001 to 0.015 |
| ff_85C_1v32 | 0.79 to 0.81 | 0.63 to 0.65 | 0.46 to 0.48 | 0.54 to 0.57 | 0.34 to 0.37 |

This makes the unit drains at ss the first candidate: a drain pulled towards 0 V recovers over tens
of ns through the triode capacitance of the long units (doc/failures/trim_unit_drains.md), which
is the length of the reset phase, so the next evaluation may start with a trim current that
differs from the static one. The run that separates it from the latch's later decision repeats the
range bench at ss with the precharge of P and Q moved earlier by the latch delay, and compares the
clocked step.

## Attempts on the precharge after the decision

Each is the range bench at ss_m40C_1v08 (`signoff sim signoff/newtap.toml range --corner
ss_m40C_1v08`) on a copy of the project with one change in spice/slicer.sp, beside the same run on
the committed slicer. Neither change is in the design.

| Slicer | step_ratio | compression | centre / static step (mV) | lowest loaded side at ss (V) |
|---|---|---|---|---|
| committed | 1.0748 | 1.0561 | 1.515 / 1.4096 | 0.270 / 0.287 |
| P and Q reset devices XMrp, XMrq 2 µm wide (from 1 µm) | 1.0785 | 1.0526 | 1.520 / 1.4093 | 0.276 / 0.293 |
| gpq pull-down XMg4 3 µm wide (from 1 µm) | none: 'timestep too small' at 7.975 µs, a falling clock edge | | | 0.261 / 0.276 |

A stronger precharge neither stops the fall after the decision nor moves the ratio, so the
precharge is not the lever. The next run holds the trim cascodes' drains with a clamp in a copy and
compares the clocked step, to tell the unit drains from the latch's later decision.

A wider cascode diode (XMcd 16 and 32 µm, from 8 µm) lowers the cascode sources at ss only from
0.292 to 0.277 and 0.262 V, since that diode already runs in weak inversion there, and the loaded
cascode still falls to 9 to 34 mV (`signoff sim benches/power_up.toml pq_low --corner
ss_m40C_1v08,ff_85C_1v32` on copies), so the range bench was not run on it.
