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

## Separating the terms (DR16)

All runs below are the range bench at ss_m40C_1v08 through `signoff sim` on a copy of the
project with one change, each in its own output folder. "Probes" means zero-volt sources at
the pair drains and the trim cascode drains with current-controlled sources that print the
trim and pair currents (a diagnostic copy of the deck, benches/range.sp with added measures at
the evaluations of 9.375 us, code 31, and 10.225 us, code 33). "Old units" is the trim DAC as it
was before every unit became its own stack of four 1/10 devices; it runs in 5 minutes against
23 for the present one, so the terms were separated on it and the fix confirmed on the present one.

| Slicer and trim DAC | step_ratio | compression | centre / static step (mV) | low / high (mV) |
|---|---|---|---|---|
| committed, present units, probes | 1.0681 | 1.0098 | 1.535 / 1.4372 | -46.08 / 46.38 |
| committed, old units, probes | 1.0783 | 1.0526 | 1.520 / 1.4096 | -46.36 / 46.44 |
| latch inputs XMhp, XMhq 0.5 um (from 1 um), old units | 1.0357 | 1.0000 | 1.460 / 1.4096 | -46.31 / 46.83 |
| trim current steered to avdd once doneb falls, old units | 1.0066 | 1.0282 | 1.420 / 1.4107 | -46.13 / 46.21 |
| the same steering, present units | none: 'timestep too small' at 7.775 us, trouble with node xdut.xslicer.cs | | | |
| the same with the doneb NAND stack swapped, present units | none: the same stop | | | |

The first present-unit run of the committed circuit was cut by the bench's 20-minute limit; the
range bench now has 40 minutes (signoff/newtap.toml), since one ss run takes 23.

What the probes showed (committed circuit, both unit arrays):

- The trim current difference 0.5 ns before each falling edge equals the static one (ratio
  1.0002 old units, 1.0018 present units), and the reference gates of the clocked and the static
  trim DAC agree within 16 and 50 uV. The unit drains and the reference gate have recovered by
  the next evaluation, so the memory term of the earlier candidate is not it.
- Near the threshold, which is where the search ends, the latch stage decides 2.0 to 3.2 ns after
  the falling edge (against 0.9 ns with 40 mV of overdrive in `make power-up`). In those cycles P
  and Q reach 0.11 V and the cascode sources 0.13 to 0.14 V, and the trim current difference into
  P and Q, averaged from the edge to done, is 2.0 to 2.2 times the static one (1.8 with the
  steering below): the cascodes no longer deliver the static current difference while the latch
  stage is still deciding.
- Both terms act. An earlier trip of the latch stage (narrower XMhp, XMhq) halves the excess; cutting
  the trim current's path at the decision and holding the cascode drains at avdd removes it.

## Cause

P and Q swing the trim cascodes' drains through the whole evaluation and past the decision, and at
ss the decision near the threshold comes late enough that P and Q have pulled the cascodes, and
with them the code-dependent unit drains, out of their static operating point. The clocked step
then follows the swing of P and Q rather than the static current balance.

## Fix

The trim steering is the better lever on the old units, but on the present units it stops the
ss run with 'timestep too small' at 7.775 us (node cs), with and without the doneb stack swapped
and with the slicer's floating nodes defined (the note on the offset run stopped at ff_85C_1v32, last row of its table), so it
is not in the design. What goes in is the other term: the latch stage's inputs XMhp and XMhq are
0.5 um wide (from 1 um), so the latch trips at a higher P and Q, while the cascodes are still
saturated (spice/slicer.sp). On the old units this gave 1.036 at ss with compression 1.00.

| Range bench, present units, committed netlists with the fix | step_ratio | compression | centre / static step (mV) | low / high (mV) |
|---|---|---|---|---|
| ss_m40C_1v08 | 1.0402 | 0.9900 | 1.495 / 1.4372 | -46.24 / 46.92 |
| typ_27C_1v20 | 1.0126 | 1.0033 | 1.515 / 1.4962 | -46.88 / 47.20 |
| ff_85C_1v32 | 1.0414 | 0.9781 | 1.370 / 1.3156 | -40.80 / 41.60 |

Each is `signoff sim signoff/newtap.toml range --corner NAME` on the committed netlists (17 to 19
minutes a run). Every figure of the range rows holds at the three corners, but the ratio at ff
rose from 1.012 (old units, before the fix) to 1.041, within 1% of the row's edge, and the
range at ff is 0.8 mV clear of its limit; the present units were not run at typ and ff without
the fix, so how much of that is the units and how much the narrower latch inputs is not known.
The crossings of DR12 and DR16 were not run.

The steering (an NMOS switch, gate doneb, between each cascode drain and P or Q, and a PMOS from
each cascode drain to avdd) stays the next attempt once the stop at cs is understood.
