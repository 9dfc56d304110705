# Centre step of the extracted core too large once the trim side was clean

## Case

The layout that puts tp and tq at mirror places and keeps the clocked nets off tp, tq and itrim
(the layout notes of the core, section "Trim side") was extracted, merged and run on the range bench at typ_27C_1v20 with no
mismatch. The compression fell from 1.093 to 0.985, but the centre step rose from 1.445 to 1.615 mV,
above the 1.60 mV of trim_centre_step, and the step ratio from 0.974 to 1.088, above the 1.05 of
trim_step_against_reference. The step from code 31 to 32, where the top bit moves from one side to the
other, is 1.70 mV, against 1.53 mV from 32 to 33 and 1.56 to 1.59 mV at the ends.

## Cause

We changed the merged extraction of that layout one group of capacitors at a time (each row below
the clean layout adds to it) and ran the same bench (typ_27C_1v20, no mismatch):

| Netlist | low_mv | high_mv | step_31_32_mv | centre_step_mv | step_ratio | compression |
|---|---|---|---|---|---|---|
| the clean layout, bit nodes still beside the code lines in band 1 | -48.585 | 52.105 | 1.71 | 1.62 | 1.092 | 0.988 |
| the same with 0.2 fF more from itrim to gpq | -48.905 | 52.445 | 1.68 | 1.615 | 1.088 | 0.991 |
| the clean layout, bit nodes on tracks of their own | -48.595 | 52.135 | 1.70 | 1.615 | 1.088 | 0.985 |
| with the earlier layout's couplings of itrim to doneb, xpb, xpqn and tl (3.95 fF) | -48.615 | 52.175 | 1.73 | 1.625 | 1.095 | 0.972 |
| with the earlier layout's couplings of tp to gpq, doneb and xq and of tq to cs (1.17 fF) | -48.055 | 51.625 | 1.35 | 1.42 | 0.957 | 1.099 |
| every coupling of P, Q, xp, xq, tp and tq and its mirror set to their mean | -50.205 | 50.505 | 1.69 | 1.625 | 1.095 | 0.985 |
| the earlier layout, as extracted | -47.455 | 52.165 | 1.39 | 1.445 | 0.974 | 1.093 |

The shared cascode gate itrim barely matters: a coupling there moves both sides alike. The
one-sided couplings of tp and tq to the clocked nets, which the earlier layout had, are what had pulled
the step at 31 to 32 down by 0.35 mV: with them the centre step met its window and the ends' steps
did not, without them the reverse. Once the couplings of the pair's side are mirror images, the range
is centred within 0.15 mV, but the step at 31 to 32 stays 0.13 mV above the one at 32 to 33. So that excess
is not an asymmetry of the wiring. It comes with the extracted capacitance of the trim side, which
the schematic holds only as estimates: tp and tq 38 fF each (3 fF in trim_dac.sp), the bit nodes
18 to 135 fF (1 to 2 fF), and 100 to 135 fF on each joined stack node of b3 to b5 (none). At the centre
code these loads change sides: b5's node goes to one cascode and b4's to b0's to the other. Taking 17 fF
off b0 to b2 (their couplings to the code lines in band 1) did not change the step (1.71 to 1.70 mV).

## Fix

Not found yet. The next step is the schematic with the extracted capacitance of tp, tq, the bit
nodes and the stack nodes added one group at a time, to find which load sets the step at the centre
code, and then a layout that balances it between b5 and b4 to b0.
