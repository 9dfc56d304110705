# Trim range of the extracted core shifted low

## Case

On the earlier two-band layout of the core, the range bench at typ_27C_1v20 with no mismatch gave
-57.6 / +35.8 mV on the extracted core, against -44.8 / +45.6 mV on the schematic, so trim_range_high
and core_trim_range missed. The whole range moved about 11 mV low while the steps stayed near 1.5 mV,
so the slicer had gained an offset. A variant with the clock logic and the sign latch swapped in band 2
gave -44.2 / +45.7 mV, so the offset followed small changes in the slicer's wiring. The extraction had
P and Q within 1.7% of each other, but xp at 13.9 fF and xq at 16.4 fF.

## Cause

We added the extracted capacitors of that layout to a scratch copy of slicer.sp, one group at a time,
and ran the range bench on the schematic at typ_27C_1v20 with no mismatch. The shift is the centre of
the range, (low + high) / 2, less that of the plain schematic.

| Added to the schematic | low_mv | high_mv | shift (mV) |
|---|---|---|---|
| nothing | -46.705 | 46.655 | 0 |
| the whole extracted capacitance of the slicer's nets, in place of the estimated loads | -58.145 | 37.335 | -10.4 |
| the same, with each coupling of xp and its mirror of xq set to their mean | -55.955 | 39.455 | -8.2 |
| 2.5 fF from xq to avss | -51.955 | 41.355 | -5.3 |
| the couplings of xp and xq to the other slicer nets, with ground capacitance on xp to equal the totals | -43.335 | 49.335 | +3.0 |
| P-xp, Q-xq, P-xq and Q-xp | -46.475 | 46.795 | +0.2 |
| every coupling of P and Q, but to xp and xq | -56.985 | 37.485 | -9.7 |
| P and Q to inp and inn only | -48.595 | 44.845 | -1.9 |
| every coupling of P and Q, but to xp, xq, inp and inn | -56.215 | 38.415 | -8.9 |
| P-gtl 0.35 fF and Q-gtl 0.003 fF only | -61.135 | 32.415 | -14.3 |

Most of the shift came from P and Q, whose totals matched, and most of that from 0.35 fF between P and
gtl, which alone moves the threshold by -14.3 mV. gtl falls by the whole supply as evaluation starts, so
it steps P down against Q before the pair has integrated the input. With the rest of P's and Q's
extracted load, which dilutes that step, P and Q gave -8.9 mV without the inputs. The gtl track ran left
of Q's span on Q's track, 1 µm from P's track over 6.7 µm. Next came the inputs: inn's gate contacts
stood between P and Q in both halves of the pair, so P and Q coupled 2.5 fF to inn and 0.4 fF to inp,
and as P and Q fall in evaluation they pull inn down through its 1 kΩ source more than inp. xp and xq
added about -2 mV: 2.5 fF more on xq moves the threshold by -5.3 mV, and xq's larger coupling to the
clocked nets (gpq, gtl, tl, xpqn, dn1) by +3 mV.

## Fix

layout/slicer_trim.py keeps every fixed track of band 2 free of other nets over the joined span of the
nets on them, so no clocked net runs beside P or Q. XM2's left half and XM1's right half are drawn
mirrored, so the pins of the pair run inp, cs, p, q, cs, inn | inn, cs, q, p, cs, inp and no input gate
stands beside P or Q. The inputs take fixed tracks too, inp beside xp and inn beside xq, with inn's track
drawn over inp's span, so no clocked net but gpq (0.26 fF to inn) couples to them. The latch tail's XMlz
and XMlt moved to the outer end of the loads of xp and xq, and the orientation of those loads was
chosen on the extraction. The extraction now gives:

| Coupling (fF) | earlier layout | now |
|---|---|---|
| P / Q total | 11.6 / 11.8 | 12.8 / 12.7 |
| xp / xq total | 13.9 / 16.4 | 14.8 / 14.7 |
| P-gtl / Q-gtl | 0.35 / 0.003 | none / none |
| P-inn, P-inp / Q-inp, Q-inn | 0.90, 0.31 / 0.08, 1.57 | 0.14, 0.30 / 0.08, 0.35 |
| xp / xq to gpq, tl, gtl | 0.59, 0.93, 0.35 / 2.13, 1.68, 1.34 | 0.64, 0.89, none / 0.90, 0.89, 0.02 |
| inp / inn to gpq, doneb | 0.08, 0.07 / 0.12, 1.37 | none, none / 0.26, none |

The range bench on this extraction, with its parallel devices merged, at typ_27C_1v20 with no mismatch
gives -47.445 / +52.145 mV, a centre step of 1.445 mV and a step ratio of 0.974 (the earlier layout,
merged the same way: -60.915 / +37.135 mV). The range is still centred 2.35 mV high, and the
compression is 1.093 against its 1.05. Both are open in doc/layout.md, with the couplings on the trim
side that are still unequal.
