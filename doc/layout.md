# Layout of the core slicer_trim

The drawn core is one StrongARM slicer with its 6-bit trim DAC, the subcircuit slicer_trim of the
schematic. `make layout` runs layout/slicer_trim.py, which places the kit's PCells (nmos, pmos, ptap1,
ntap1, cmim) with klayout.db and draws every wire as a straight rectangle at computed coordinates. The
device sizes sit in one table at the top of the script, one line a device, so a size change in
slicer.sp or trim_dac.sp is a one-line edit there; the row lists below the table give each device's
place. The core is 234.6 x 157.1 µm (36,854 µm²) with the slicer's latch stage of attempt 2 (failure
note "Slicer offset before trim twice as wide over seeds"); the trim array sets its width, and the
slicer takes 97 µm of it.

![slicer_trim layout](plots/slicer_trim_layout.png)

## Floorplan

Over the trim array sit two bands of devices, each a row of NMOS and a row of PMOS with a Metal3
channel between them. Band 1 holds the parts of the trim DAC that are not units; band 2 holds the
slicer. The two PMOS rows face each other across one NWell and share its ntap1 stripe. From the bottom
up (x is from the core's left edge; the array's middle, between the tp line of column 0 and the tq line
of column 2, is at x = 96.1 µm):

| Region | y (µm) | x (µm) | Content |
|---|---|---|---|
| Trim array | -1 to 100 | 4 to 239 | 81 trim units and a ring of 64 dummy units, 5 columns by 29 rows, with a ptap1 stripe under every row; the Metal2 tracks and Metal3 buses that join the stack nodes |
| Band 1 NMOS | 101 to 103 | 57 to 120 | on its own ptap1 stripe: the steering switches XMsp5 to XMsp0 with the bit inverters left of the middle, XMsq0 to XMsq5 mirrored right of it, the reference cascode XMcd |
| Band 1 channel | 104 to 114 | 48 to 146 | 21 Metal3 tracks: nref, tp and tq, b5 to b0 from the array on tracks of their own, an empty track, n5 to n0 and t5 to t0, an empty track, itrim |
| Band 1 PMOS | 116 to 117 | 57 to 68 | the six bit inverters' PMOS, above their NMOS |
| ntap1 stripe | 118 to 119 | 6 to 237 | avdd, in the NWell of both PMOS rows |
| Band 2 PMOS | 120 to 123 | 50 to 102 | the slicer's PMOS; XMrp, XMeq and XMrq, with XMlp1 and XMlp2 beside them, centred on the middle |
| Band 2 channel | 124 to 137 | 43 to 138 | 27 Metal3 tracks: P, Q, xp, xq, inp, inn, tp and tq and the two pieces of itrim on tracks of their own, then the other slicer nets |
| Band 2 NMOS | 139 to 149 | 43 to 140 | the slicer's NMOS on a ptap1 stripe at the top; the input pair centred on the middle |
| MIM | 101 to 115 | 127 to 141 | XCc, 14 x 14 µm, right of band 1's rows |

In band 2 the left part holds the clock buffer, the gpq and gtl drivers, the done logic and the sign
latch (XMci1, XMg3 to XMg5, XMd3, XMd4, XMd7, XMd8, XMa3, XMa4, XMb3, XMb4 in NMOS; XMcp1, XMg1, XMg2,
XMg6, XMd1, XMd2, XMd5, XMd6, XMa1, XMa2, XMb1, XMb2 in PMOS). Then come the latch tail's XMlz and XMlt
and the loads of xp and xq: XMiq, XMo4, XMo3, XMip in NMOS and XMjq, XMo2, XMo1, XMjp in PMOS. Around
the input pair, the devices on P, Q, xp and xq are mirror images about the middle:

    NMOS   XMln1  itrim tp  XMcp  XMhp  dummy XM1 XM2 | XM2 XM1 dummy  XMhq  XMcq  tq itrim  XMln2   then XMts, XMt, XMtd
    PMOS                      XMlp1  XMrp  XMeq | XMeq  XMrq  XMlp2

where itrim, tp and tq are the Metal2 lines from band 1 (below). The tail mirror XMt and XMtd and the
tail switch XMts sit right of the pair, away from the clock.

Every pin of a row device reaches its band's channel on one vertical line: Metal2 from the row below
the channel, and Metal4 from the row above it (through a stacked Via1 to Via3 on the pin), each with a
via onto its net's track. A net's track runs only between its own outermost pins. Pins on avss or avdd
run straight in Metal1 to their tap stripe instead. Gates are contacted on a poly strip 0.45 µm beside
the device, so that a gate line never crowds a source or drain line.

The script packs the tracks: the fixed tracks of each band first, then every other net on the track
nearest the NMOS row that is free over its span (0.8 µm end to end), nets taken from the left. Two nets
run between the bands, on Metal2 lines in slots of the rows, at mirror places: tp and tq, from the
steering switches to the cascodes XMcp and XMcq beside the pair, 16.15 µm left and right of the middle,
and itrim on two lines of its own 1.4 µm further out, one beside each cascode. A slot beside a mirrored
device is the mirror image of one beside a plain device. In band 2, itrim is only the two short pieces
from these lines to the cascode gates. The slicer's PMOS row keeps clear of the tp and itrim lines up to
XMcp's tp pin, and likewise on the right, so that no PMOS pin line runs beside them; XMjq stands left of
that span, 1.8 µm from XMlt. The rows are centred by the middle of their centred pair: where a slot's
keep-out pins the devices after it, the first device it pushed moves on (the slicer's PMOS row had stood
0.23 µm left of the middle, band 1's NMOS row 0.56 µm right of it).

The fixed tracks of band 2, from the NMOS row down: (empty), inp, (empty), xp, (empty), p, (empty), q,
(empty), xq, (empty), inn, (empty), tp and tq, (empty), the two itrim pieces, two empty tracks. Every
fixed track is kept free of other nets over the joined span of its nets, so no clocked net runs beside
tp, tq or itrim. In band 1 the lines from the array come first (nref, tp and tq, b5 to b0, each on a
track of its own, then an empty track), so the bit nodes run beside each other and not beside the code
lines n5 to n0 and t5 to t0; itrim takes the top track after an empty one. In the array, column 2's tq
track takes the place that tp has in column 0, so that each runs beside nref on one side and one empty
place, then b5, on the other.

The MIM uses only Metal5, MIM and TopMetal1: its Metal5 bottom plate drops to the nref track of band 1
through Via4 and Via3, and a TopMetal1 tab off the top plate reaches a Metal5 island that drops to the
itrim track.

## Trim array

A unit is four 1.5/10 µm devices in series. The script abuts the four PCells so that neighbouring devices
share a source/drain region, which gives a 41.8 x 1.5 µm Activ strip with a gate contact on each 10 µm
gate and one Metal1 gate line along the row. The unit's drain is on its left end and its source,
tied to the ptap1 stripe below, on its right end. Each of the three real columns has a channel on its
left with one vertical Metal2 track for each of nref, tp, tq and b5 to b0. A unit's drain reaches the
track of its net by a Metal1 stub, and the gate line meets the nref track in every channel. A track
starts at the lowest unit of its net in that column and runs up through a gap in band 1's NMOS row into
band 1's channel, so the tp and tq lines in the array are the same length.

The map is common-centroid by bit. The centre slot (column 1, row 13) takes b0, tp and tq take the two
slots beside it in the centre row, and every other slot is paired with its mirror image through the
centre. The 39 pairs are dealt out to nref and b5 to b1 by a weighted round robin over one half of
the array, which spreads each group over the whole array. The centroid of every group is exactly the
centre slot. The map, top row first (R is nref, P and Q the keeper units on tp and tq, a digit the bit):

```
row  c0 c1 c2          row  c0 c1 c2          row  c0 c1 c2
26   R  4  5           17   2  5  R            8   3  5  4
25   5  3  5           16   R  4  5            7   4  R  5
24   5  R  4           15   5  3  5            6   5  1  5
23   4  5  2           14   5  R  4            5   5  4  R
22   3  5  R           13   P  0  Q            4   R  5  3
21   R  4  5           12   4  R  5            3   2  5  4
20   5  1  5           11   5  3  5            2   4  R  5
19   5  R  4           10   5  4  R            1   5  3  5
18   4  5  3            9   R  5  2            0   5  4  R
```

A ring of dummy units surrounds the 81 units: the bottom and top rows, and one column on each side.
Every source, drain and gate of a dummy is tied to avss, so each dummy device is shorted and LVS drops
it. The sign-off LVS accepts these 256 dummy devices.

## Joined stack nodes

trim_dac.sp writes each group of n units (nref 16, b5 to b1 32 to 2) as one stack of four devices
w = n·1.5 µm, ng = n, with internal nodes such as u51, u52 and u53. The layout draws every unit as its
own stack and joins the three internal nodes of a group's units level by level, so that LVS merges
the n parallel devices of each level into the schematic's one device. The single units (tp, tq, b0)
need no joining.

| Level k node (k = 1 to 3) | Drawn as |
|---|---|
| unit to track | Metal1 stub from the shared source/drain strip k, over the gate of the next device, Via1 |
| track | one vertical Metal2 track for each group in each column, 0.5 µm pitch, starting 1 µm right of strip k |
| columns | one horizontal Metal3 bus for each group and level over the bottom rows, Via2 on each column's track |

A group found in one column only (b1) has no bus. The 18 tracks of a column run over the gates, so the
joining adds no width. The array row pitch grew from 3.0 to 3.5 µm for the wider unit, which keeps the
map, the dummy ring and the ptap1 stripes as they were.

The sign-off LVS (Magic and netgen) merges the parallel drawn devices: it matches 112 devices, among
them each group's four devices of w = n·1.5 µm, ng = n, against the 4·n drawn ones. No schematic change
was needed.

## Input pair, P and Q

The input devices XM1 and XM2 (5/2 µm) are each drawn as two 2.5/2 µm halves in the order
dummy, M1, M2, M2, M1, dummy, and LVS merges each pair of halves. XM2's left half and XM1's right half
are drawn mirrored, with their gate contact on the right, so that the NMOS pins run inp, cs, p, q, cs,
inn on the left of the middle and inn, cs, q, p, cs, inp on its right. No input gate contact stands
beside P or Q. On the earlier order (inp, cs, p, inn, q, cs) both inn contacts stood between P and Q,
which coupled P and Q to inn by 0.9 and 1.6 fF and to inp by 0.3 and 0.1 fF. XMeq is split into two
0.5 µm halves (gpq, q, p | q, p, gpq), its right half with source and drain swapped.

P, Q, xp, xq and the inputs have the first fixed tracks of band 2 (Floorplan), so no other net runs
beside them. Each of P and Q has the latch node of its own side one empty track away, and each
latch node the input of its own side, so xp couples to inp as xq does to inn (0.89 and 0.94 fF). Each
track runs between its own net's outermost pins (P 19.3 µm, Q 18.0 µm, xp 45.3 µm, xq 47.2 µm). inn's
gate contacts stand in the middle of the pair and inp's at its ends, so inn's track is drawn over inp's
span (16.1 µm each). The clock, clkb and done stay left of the joined span; gpq, gtl, doneb and cs
cross it on tracks beyond the fixed ones, and gpq reaches the gates of XMrp, XMrq and XMeq beside P and Q.

The loads of xp and xq outside the latch sit left of the pair, in NMOS XMlz, XMiq (mirrored), XMo4,
XMo3, XMip (mirrored), then the latch's XMln1, and in PMOS XMlt, XMjq, XMo2 (mirrored), XMo1, XMjp
(mirrored), then XMlp1. XMlz and XMlt stand at the outer end: on the earlier layout their tl and gtl
pins stood next to gate contacts of xq, and tl and gtl coupled 0.75 and 1.0 fF more to xq than to xp. We
extracted the 16 orientations of each row's four load devices and kept the one with the smallest
difference between xp and xq, in total and in coupling to the clocked nets. The series PMOS XMo1 and
XMo2 of the done NOR cannot be made symmetric, so dn1 still couples 0.35 fF more to xq than to xp.

Extracted wiring capacitance of the slicer's nets and of tp and tq (Magic, C only, typical; each net's
capacitors summed, couplings included) on the layout with one channel across the whole core, on the
earlier layout with two bands, on the layout that balanced the pair's side of band 2, and on the present
one, which also draws the trim side at mirror places (below):

| Net | one channel (fF) | earlier bands (fF) | pair balanced (fF) | now (fF) | Net | one channel (fF) | earlier bands (fF) | pair balanced (fF) | now (fF) |
|---|---|---|---|---|---|---|---|---|---|
| p | 27.1 | 11.6 | 12.8 | 13.5 | q | 28.0 | 11.8 | 12.7 | 13.5 |
| xp | 46.4 | 13.9 | 14.8 | 15.4 | xq | 43.7 | 16.4 | 14.7 | 15.2 |
| tp | 63.0 | 37.8 | 38.4 | 38.0 | tq | 62.6 | 36.7 | 37.4 | 37.7 |
| cs | 20.8 | 13.2 | 16.4 | 16.9 | ct | 10.8 | 6.0 | 6.0 | 5.9 |
| clk | 15.8 | 7.7 | 8.5 | 8.3 | clkb | 21.5 | 9.7 | 11.3 | 10.6 |
| gpq | 30.1 | 22.2 | 22.2 | 21.9 | gtl | 15.8 | 9.6 | 14.1 | 13.4 |
| done | 30.7 | 12.8 | 14.4 | 13.8 | doneb | 29.1 | 23.6 | 25.1 | 24.5 |
| xpqn | 14.9 | 16.5 | 15.9 | 15.5 | dn1 | 2.5 | 2.7 | 3.9 | 3.8 |
| nd1 | 7.8 | 2.9 | 3.0 | 2.1 | nd2 | 8.2 | 2.8 | 2.7 | 2.8 |
| ng1 | 2.6 | 4.7 | 5.2 | 5.4 | tl | 37.2 | 7.6 | 9.2 | 8.9 |
| xpb | 42.3 | 11.7 | 12.9 | 11.6 | xqb | 34.2 | 10.7 | 11.5 | 10.5 |
| na | 10.1 | 2.1 | 2.1 | 1.9 | nb | 11.2 | 3.8 | 2.2 | 2.2 |
| sgn | 26.4 | 11.7 | 12.3 | 11.8 | sgnb | 30.5 | 12.9 | 13.1 | 12.4 |
| inp | 11.0 | 10.9 | 5.1 | 5.1 | inn | 10.0 | 8.1 | 6.6 | 6.5 |
| itail | 37.1 | 25.6 | 25.6 | 25.8 | itrim | 46.2 | 18.6 | 18.4 | 16.8 |

Every column comes from `signoff extract signoff/newtap_core.toml slicer_trim` on the GDS of `make
layout`, with the capacitors of build/extracted/slicer_trim.spice summed by net. On the present layout
P and Q carry 13.5 fF each and xp and xq 15.4 and 15.2 fF; the rest of this paragraph gives the figures
of the layout that balanced the pair's side, which the present one keeps within 0.2 fF but where named
under "Trim side". There P and Q were 0.2% apart and xp and xq 1.1% (on the earlier layout 1.7% and 17%). P couples 5.5 fF to Q (4.0 fF on the
earlier layout, 12.0 fF on the first), mostly in the devices and the vertical lines of the pair and of
XMeq's halves, where P and Q lie 0.5 to 2.4 µm apart. Of the rest of P, 1.7 fF is to gpq (XMrp's and
XMeq's gates beside their drains), 1.7 fF to xp, 1.5 fF to avss and 0.3 fF to inp, each within 0.15 fF
of Q's coupling to the net of its own side. Neither P nor Q couples to gtl any more (0.35 fF from P on
the earlier layout). The clocked nets couple to xp and xq within 0.3 fF of each other (tl 0.89 and 0.89
fF, gpq 0.64 and 0.90 fF, xpqn 0.68 and 0.53 fF, gtl none and 0.02 fF), but for dn1 (0.34 and 0.69 fF).
The inputs couple to no clocked net but gpq to inn (0.26 fF); inn carries 6.6 fF against inp's 5.1 fF,
mostly 2.4 against 1.1 fF to cs, since inn's vertical lines run beside cs lines down to the lower track.
cs, gtl and doneb grew by 1.5 to 4.5 fF, since they now run beyond the wider block of fixed tracks. The
wiring of the whole core is 2.73 pF (slicer_trim.wiring_fF), against 3.19 pF on the first layout, most
of it on nref and avss in the array. The extracted netlist holds 666 MOS devices and the MIM, 256 of the
devices the shorted dummies of the array's ring that LVS drops, the same count as before.

These loads are still above the schematic's estimates (2 fF on P and Q, 1.5 fF on xp and xq) and above
what we aimed at (P and Q under 8 fF, xp and xq under 5 fF, every other slicer net under 5 fF). P
reaches both halves of XM1, 9 µm apart, and Q both halves of XM2; xp and xq reach across the pair and its
dummies (22 µm), since the cross-coupled XMln1 and XMln2 stand on either side of it, and on to their
loads on the left.

## Trim side

The trim current reaches P and Q through the cascodes XMcp and XMcq, whose sources tp and tq carry the
units that the code steers to each side, and whose common gate itrim is held to nref by the MIM. The
lines of tp, tq and itrim are drawn as mirror images about the middle (Floorplan): the tp and tq slots
at 16.15 µm, the two itrim lines at 17.55 µm, tp and tq on one fixed track of band 2 and the itrim pieces
on another, with the PMOS row clear beside them. Extracted couplings of the trim side (fF) on the layout
that balanced the pair's side and on the present one:

| Coupling | pair balanced | now |
|---|---|---|
| tp to gpq, doneb, xq | 0.31, 0.30, 0.33 | 0.04, 0.02, 0.11 |
| tp to xpqn, tl, gtl, cs | 0.02, 0.06, 0.04, 0.04 | 0.08, 0.03, none, 0.03 |
| tq to cs, doneb, xq | 0.44, 0.03, 0.11 | 0.05, 0.03, 0.11 |
| tp, tq to their own side's P or Q | 0.52, 0.59 | 0.52, 0.59 |
| tp, tq to nref | 16.58, 10.91 | 16.44, 16.46 |
| tp, tq to b5 | 10.77, 16.23 | 10.64, 10.80 |
| itrim to doneb, xpb, xpqn, tl, gpq | 1.82, 1.43, 0.62, 0.27, 0.12 | 0.08, 0.05, 0.02, 0.03, 0.11 |
| itrim to xp, xq, P, Q | 0.30, 0.38, 0.14, 0.14 | 0.15, 0.34, 0.07, 0.07 |
| b2, b1, b0 to the code lines n5 to n0 and t5 to t0 | 9.96, 8.17, 4.77 | 2.38, 1.98, 1.84 |
| total tp, tq, itrim | 38.4, 37.4, 18.4 | 38.0, 37.7, 16.8 |

Range bench on the merged extraction, typ_27C_1v20, no mismatch, for the variants on the way (each a
change on the line above it; CPU minutes are ngspice's analysis time, with other runs sharing the
machine):

| Layout (merged, typ_27C_1v20) | low_mv | high_mv | centre (mV) | centre_step_mv | step_31_32_mv | step_lo_mv, step_hi_mv | step_ratio | compression | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|
| pair balanced (run again) | -47.455 | 52.165 | +2.36 | 1.445 | 1.39 | 1.58, 1.52 | 0.974 | 1.093 | 7.5 |
| slots at mirror places, tp and tq on one fixed track, itrim on two lines and two pieces, band 1's itrim on its own track, rows centred, PMOS row clear of the trim lines | -48.595 | 52.135 | +1.77 | 1.625 | 1.72 | 1.60, 1.58 | 1.095 | 0.985 | 7.2 |
| tq in tp's place in column 2's channel | -48.585 | 52.105 | +1.76 | 1.62 | 1.71 | 1.60, 1.55 | 1.092 | 0.988 | 7.4 |
| bit nodes on fixed tracks of band 1, away from the code lines | -48.595 | 52.135 | +1.77 | 1.615 | 1.70 | 1.59, 1.56 | 1.088 | 0.985 | 6.3 |
| 1.8 µm between XMlt and XMjq (present layout) | -48.995 | 51.945 | +1.48 | 1.62 | 1.70 | 1.60, 1.57 | 1.092 | 0.988 | 6.5 |

The trim side is now clean: compression went from 1.093 to 0.988 and the range's centre from +2.36 to
+1.48 mV, but the centre step rose to 1.62 mV and the step ratio to 1.092, above their windows, since
the step from code 31 to 32 is 0.17 mV above its neighbours. The failure note "Centre step of the
extracted core too large once the trim side was clean" gives the runs that separate the causes: the
one-sided couplings of tp and tq to the clocked nets on the earlier layout had pulled that step down,
and with every coupling of P, Q, xp, xq, tp and tq set to the mean of its mirror pair the range is
centred within 0.15 mV while the step at 31 to 32 stays. The remaining offset of the centre is in the
unequal couplings of the pair's side (xp 0.7 fF more to avss than xq, which has more to gpq, dn1 and tl;
Q 0.06 fF more to cs and 0.07 fF more to its cascode than P); which of them sets it is not separated.

At the other corners, on the present layout and on the one before it (bit nodes on fixed tracks):

| Layout (merged, no mismatch) | corner | low_mv | high_mv | centre (mV) | centre_step_mv | step_31_32_mv | dc_step_mv | step_ratio | compression | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|---|
| bit nodes on fixed tracks | ss_m40C_1v08 | -43.755 | 51.355 | +3.80 | 1.595 | 1.75 | 1.362 | 1.171 | 0.915 | 7.2 |
| bit nodes on fixed tracks | ff_85C_1v32 | -49.355 | 53.895 | +2.27 | 1.665 | 1.71 | 1.544 | 1.078 | 0.973 | 6.2 |
| present | ss_m40C_1v08 | -45.355 | 50.065 | +2.36 | 1.59 | 1.78 | 1.362 | 1.168 | 1.057 | 7.2 |
| present | ff_85C_1v32 | -49.635 | 53.755 | +2.06 | 1.66 | 1.71 | 1.544 | 1.075 | 0.982 | 6.0 |

Cover (trim_range_low and trim_range_high) holds at all three corners, at 45.4 mV or more; the step
ratio misses at all three, the centre step at typ_27C_1v20 and ff_85C_1v32 (1.62 and 1.66 mV), and
the compression at
ss_m40C_1v08 (1.057). There the code that holds -34 mV is 7, and its step to 8, where the carry reaches
b3, is 1.68 mV (1.48 mV at the +34 mV end); on the layout before it that code is 6, with a step of 1.46
mV. The end steps thus also carry the steps of the lower carries, which the range's centre decides.

## Ties and wells

Every row of trim units has a ptap1 stripe 0.5 µm below its Activ, band 1's NMOS row sits on its own
stripe, and band 2's NMOS row hangs 0.5 µm below the stripe at the top of the core, so no N+ Activ is
more than about 11 µm from a substrate tie (the tail mirror's 10 µm fingers are the farthest). The
stripes run the array's width and are joined in Metal1 at both ends; the avss label is on band 1's
stripe. The two PMOS rows share one NWell with the ntap1 stripe between them (1 µm wide, to meet the
kit's nBuLay width) on avdd.

layout/layout_rules.py measures two rules on the GDS, and tests/test_layout_rules.py runs it on the
drawn core and on small cases that it draws itself:

- LU.b: every part of an N+ Activ outside NWell lies within 20 µm of a P+ tie outside NWell.
- the space beside a wide line: 0.22 µm on Metal1 beside a line wider than 0.3 µm, 0.24 µm on Metal2 to
  Metal5 beside one wider than 0.39 µm, each over a parallel run above 1 µm; 0.6 µm where the width and
  the run pass 10 µm; 5 µm on TopMetal2 beside lines wider than 5 µm over a run above 50 µm.

## Ports

The ports are labelled in the top cell on their Metal3 track: inp, inn, clk, itail, itrim and sgn in
band 2's channel, t5 to t0 in band 1's; avss on band 1's ptap1 stripe and avdd on the ntap1 stripe, both
in Metal1.

## Results

`make layout`, then `signoff run signoff/newtap_core.toml` and `python3 -m pytest -q
tests/test_layout_rules.py`:

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck, one thread | no violation (density and antenna rules not run) |
| LVS, Magic and netgen | match, 112 devices and 14 ports, 256 shorted dummy devices dropped |
| Extraction | C only, 2.73 pF of wiring in all (slicer_trim.wiring_fF), most of it on nref and avss in the array (1.47 pF each); 100 to 135 fF on each joined node of b3 to b5 |
| LU.b and wide-line spacing (layout/layout_rules.py) | no violation; 14 tests pass |
| Planted fault: b1 and b2 unit counts swapped in the map | caught by LVS (b2 levels drawn W = 3 µm against 6 µm) |
| Area | 36,854 µm² (234.6 x 157.1 µm), with the wider latch stage; 35,447 µm² (234.6 x 151.1 µm) before it |
| core_trim_range | the range bench on the merged extraction at the three corners, in this configuration; figures in the README's results |

LVS reads slicer.sp and trim_dac.sp as they are: since every bench simulates the extraction, they
carry no estimated wire loads.

## Not done yet

- The step on the drawn loads. Every bench simulates the merged extraction (make layout), and
  signoff/newtap_core.toml runs the range bench on it at the three corners for core_trim_range. The
  clocked step stands 5 to 9% above the static one at typical and ff, and at ss the step across the
  top bit's carry dips to 1.24 mV against 1.55 mV at the ends, so the project's step rows miss (failure
  note "Trim step out of its window on the drawn core", with three attempts, none kept). Earlier layouts
  ran the range bench in a scratch configuration at typ_27C_1v20 with no mismatch, either with the
  layout key (every unit drawn) or with the merged extraction:

| Range bench at typ_27C_1v20 | low_mv | high_mv | cover_mv | centre_step_mv | step_31_32_mv | step_ratio | CPU minutes |
|---|---|---|---|---|---|---|---|
| schematic, with the estimated wire loads (run P) | -44.795 | 45.595 | 44.795 | 1.47 | 1.45 | 1.012 | 6.6 |
| schematic, with the estimated wire loads, scratch configuration | -46.705 | 46.655 | 46.655 | 1.48 | 1.51 | 1.008 | 3.7 |
| extracted, one channel across the core, earlier units and slicer (P 27.1 fF, Q 28.0 fF) | -53.0 | 35.8 | 35.8 | 1.38 | 0.46 | | about 45 |
| extracted, earlier two-band layout (P 11.6 fF, Q 11.8 fF) | -57.595 | 35.835 | 35.835 | 1.51 | 1.61 | 1.033 | 26.1 |
| the same, merged | -60.915 | 37.135 | 37.135 | 1.54 | 1.55 | 1.038 | 5.8 |
| extracted, pair balanced, merged | -47.445 | 52.145 | 47.445 | 1.445 | 1.39 | 0.974 | 5.3 |
| extracted, symmetric trim side, run-P slicer, merged | -48.995 | 51.945 | 48.995 | 1.62 | 1.70 | 1.092 | 6.5 |
| extracted, present layout with the wider latch stage, merged (compression 1.019) | -49.965 | 51.495 | 49.965 | 1.58 | 1.61 | 1.065 | 7.0 |

- On the way to the layout that balanced the pair's side, three variants of band 2's tracks were
  extracted, merged and run the same way, and not kept. Each gave a range centred 1 to 6 mV off and a
  worse compression:

| Variant (merged, typ_27C_1v20) | low_mv | high_mv | centre_step_mv | step_31_32_mv | step_ratio | compression |
|---|---|---|---|---|---|---|
| itrim on a fixed track below xq, inputs packed (gpq 3.3 fF to itrim, gpq 2.1 fF and doneb 2.8 fF to inp) | -56.905 | 45.435 | 1.25 | 0.89 | 0.842 | 1.408 |
| four empty tracks below xq, inputs packed (cs 5.0 fF to itrim) | -51.545 | 41.175 | 1.305 | 1.19 | 0.879 | 1.180 |
| the pair balanced, with itrim on a fixed track between empty ones below inn | -49.295 | 51.845 | 1.41 | 1.27 | 0.950 | 1.177 |

  With the first variant's slicer capacitance added to the schematic, trim nets on avss, the steps were
  1.495 and 1.55 mV with a compression of 0.997. The runs under "Trim side" and in the failure note on
  the centre step show that the one-sided couplings of tp and tq to the clocked nets set most of these
  differences, and the common gate itrim very little.
- The earlier two-band layout's extraction, merged, at ss_m40C_1v08 with no mismatch: -54.615 /
  +37.015 mV, cover 37.015 mV, centre step 1.495 mV, static step 1.3616 mV, step ratio 1.098,
  compression 0.983, in 6.2 CPU minutes (the schematic: 5.3). The present layout's runs at
  ss_m40C_1v08 and ff_85C_1v32 are under "Trim side"; the layout that balanced the pair's side was not
  run there. Of the layouts on the way, only the present one was run with mismatch: run U, the whole
  CI run on commit 4861a10, ran every bench with slicer_trim as its merged extraction, the offset bench over 20 seeds at each
  corner (worst residual 1.345 to 1.485 mV by corner, largest local step 1.74 mV; README, Results).
- P and Q (13.5 fF each), xp and xq (15.4 and 15.2 fF) and most other slicer nets stay above the
  aims of 8, 5 and 5 fF. Tried on the way and not kept: XMeq drawn whole instead of in two halves
  (P 9.1 fF, Q 9.4 fF, 3.8% apart); P, Q, xp and xq beside the PMOS row instead of the NMOS row (P 10.9
  fF, Q 10.7 fF, xp 14.5 fF, xq 17.5 fF); a 0.85 µm gap between row devices instead of 1 µm (P 12.2 fF,
  Q 12.1 fF).
- The step at the centre code of the extracted core (failure note "Centre step of the extracted core
  too large once the trim side was clean"), and the range's centre, 1.48 mV high at typical, whose
  share among the unequal couplings of the pair's side is not separated.
- The tail mirror XMtd and XMt (40/2 µm, four fingers each) are placed side by side, not interleaved.
- The trim units' Metal1 gate lines and the array's ptap1 stripes make nref and avss large nets (1.47
  pF each in the extraction), which is harmless on bias nets; the extracted core's runs include them,
  and the 100 to 135 fF that the joining adds on each stack node of b3 to b5, but neither has been
  separated from the rest on the schematic.
- No LEF is written, and the density and antenna rules are not run.
