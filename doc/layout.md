# Layout of the core slicer_trim

The drawn core is one StrongARM slicer with its 6-bit trim DAC, the subcircuit slicer_trim of the
schematic. `make layout` runs layout/slicer_trim.py, which places the kit's PCells (nmos, pmos, ptap1,
ntap1, cmim) with klayout.db and draws every wire as a straight rectangle at computed coordinates. The
device sizes sit in one table at the top of the script, one line a device, so a size change in
slicer.sp or trim_dac.sp is a one-line edit there; the row lists below the table give each device's
place. The core is 234.6 x 143.6 µm (33,688 µm²); the trim array sets its width, and the slicer takes
93 µm of it.

![slicer_trim layout](plots/slicer_trim_layout.png)

## Floorplan

Over the trim array sit two bands of devices, each a row of NMOS and a row of PMOS with a Metal3
channel between them. Band 1 holds the parts of the trim DAC that are not units; band 2 holds the
slicer. The two PMOS rows face each other across one NWell and share its ntap1 stripe. From the bottom
up (x is from the core's left edge; the array's middle, between the tp line of column 0 and the tq line
of column 2, is at x = 96.4 µm):

| Region | y (µm) | x (µm) | Content |
|---|---|---|---|
| Trim array | -1 to 100 | 4 to 239 | 81 trim units and a ring of 64 dummy units, 5 columns by 29 rows, with a ptap1 stripe under every row; the Metal2 tracks and Metal3 buses that join the stack nodes |
| Band 1 NMOS | 101 to 103 | 68 to 122 | on its own ptap1 stripe: the steering switches XMsp5 to XMsp0 with the bit inverters left of the middle, XMsq0 to XMsq5 mirrored right of it, the reference cascode XMcd |
| Band 1 channel | 104 to 112 | 48 to 146 | 16 Metal3 tracks: nref, tp, tq, b5 to b0 from the array, n5 to n0, t5 to t0, itrim |
| Band 1 PMOS | 114 to 115 | 68 to 77 | the six bit inverters' PMOS, above their NMOS |
| ntap1 stripe | 116 to 117 | 6 to 237 | avdd, in the NWell of both PMOS rows |
| Band 2 PMOS | 118 to 120 | 59 to 101 | the slicer's PMOS; XMrp, XMeq and XMrq, with XMlp1 and XMlp2 beside them, centred on the middle |
| Band 2 channel | 121 to 129 | 47 to 139 | 17 Metal3 tracks: P, Q, xp and xq on tracks of their own, then the other slicer nets |
| Band 2 NMOS | 131 to 142 | 48 to 141 | the slicer's NMOS on a ptap1 stripe at the top; the input pair centred on the middle |
| MIM | 101 to 115 | 130 to 144 | XCc, 14 x 14 µm, right of band 1's rows |

In band 2 the left part holds the clock buffer, the gpq and gtl drivers, the done logic and the sign
latch (XMci1, XMg3 to XMg5, XMd3, XMd4, XMd7, XMd8, XMa3, XMa4, XMb3, XMb4 in NMOS; XMcp1, XMg1, XMg2,
XMg6, XMd1, XMd2, XMd5, XMd6, XMa1, XMa2, XMb1, XMb2 in PMOS). Then come the loads of xp and xq, in pairs:
XMip, XMiq, XMo3, XMo4 in NMOS and XMjp, XMjq, XMo1, XMo2 in PMOS. Around the input pair, the devices on P,
Q, xp and xq are mirror images about the middle:

    NMOS   XMln1  XMcp  XMhp  dummy XM1 XM2 | XM2 XM1 dummy  XMhq  XMcq  XMln2   then XMts, XMt, XMtd
    PMOS         XMlt  XMlp1  XMrp  XMeq | XMeq  XMrq  XMlp2

The tail mirror XMt and XMtd and the tail switch XMts sit right of the pair, away from the clock.

Every pin of a row device reaches its band's channel on one vertical line: Metal2 from the row below
the channel, and Metal4 from the row above it (through a stacked Via1 to Via3 on the pin), each with a
via onto its net's track. A net's track runs only between its own outermost pins. Pins on avss or avdd
run straight in Metal1 to their tap stripe instead. Gates are contacted on a poly strip 0.45 µm beside
the device, so that a gate line never crowds a source or drain line.

The script packs the tracks: P, Q, xp and xq first, then every other net on the track nearest the NMOS
row that is free over its span (0.8 µm end to end), nets taken from the left. Three nets run between
the bands, each on one Metal2 line in a slot of the rows: tp and tq, from the steering switches to the
cascodes XMcp and XMcq beside the pair, 15.6 µm left and 16.3 µm right of the middle, and
itrim. The MIM uses only Metal5, MIM and TopMetal1: its Metal5 bottom plate drops to the nref track of
band 1 through Via4 and Via3, and a TopMetal1 tab off the top plate reaches a Metal5 island that drops
to the itrim track.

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
dummy, M1, M2, M2, M1, dummy, and LVS merges each pair of halves. The right-hand devices of the mirrored
group are drawn mirrored, with their gate contact on the right, and XM2's halves have source and drain
swapped, so that the NMOS pins run inp, cs, p, inn, q, cs on the left of the middle and cs, q, inn, p,
cs, inp on its right. XMeq is split the same way into two 0.5 µm halves (gpq, q, p | q, p, gpq).

P, Q, xp and xq have tracks of their own next to the NMOS row, in the order (empty), xp, (empty), p,
(empty), q, (empty), xq, (empty), from the NMOS row down. The empty tracks run over the four nets' joined
span, so no other net runs beside them, and each of P and Q has the latch node of its own side one empty
track away. Each track runs between its own net's outermost pins (P 18.2 µm, Q 16.9 µm, xp 46.3 µm, xq
43.4 µm). The clock, clkb and done stay left of P's and Q's span; gpq, gtl and doneb cross it on tracks
beyond the empty ones, and gpq reaches the gates of XMrp, XMrq and XMeq beside P and Q.

Extracted wiring capacitance of the slicer's nets and of tp and tq (Magic, C only, typical; each net's
capacitors summed, couplings included), before on the layout with one channel across the whole core and
after on the present one:

| Net | before (fF) | after (fF) | Net | before (fF) | after (fF) |
|---|---|---|---|---|---|
| p | 27.1 | 11.6 | q | 28.0 | 11.8 |
| xp | 46.4 | 13.9 | xq | 43.7 | 16.4 |
| tp | 63.0 | 37.8 | tq | 62.6 | 36.7 |
| cs | 20.8 | 13.2 | ct | 10.8 | 6.0 |
| clk | 15.8 | 7.7 | clkb | 21.5 | 9.7 |
| gpq | 30.1 | 22.2 | gtl | 15.8 | 9.6 |
| done | 30.7 | 12.8 | doneb | 29.1 | 23.6 |
| xpqn | 14.9 | 16.5 | dn1 | 2.5 | 2.7 |
| nd1 | 7.8 | 2.9 | nd2 | 8.2 | 2.8 |
| ng1 | 2.6 | 4.7 | tl | 37.2 | 7.6 |
| xpb | 42.3 | 11.7 | xqb | 34.2 | 10.7 |
| na | 10.1 | 2.1 | nb | 11.2 | 3.8 |
| sgn | 26.4 | 11.7 | sgnb | 30.5 | 12.9 |
| inp | 11.0 | 10.9 | inn | 10.0 | 8.1 |
| itail | 37.1 | 25.6 | itrim | 46.2 | 18.6 |

Both columns come from `signoff extract signoff/newtap_core.toml slicer_trim` on the GDS of `make
layout`, with the capacitors of build/extracted/slicer_trim.spice summed by net. P and Q are 1.7% apart.
P couples 4.0 fF to Q, down from 12.0 fF: most of what is left is in the devices and the vertical lines
of the pair and of XMeq's halves, where P and Q lie 0.5 to 2.4 µm apart. Of the rest of P, 1.6 fF is to
gpq (XMrp's and XMeq's gates beside their drains), 1.5 fF to xp and 1.3 fF to avss. xq carries 2.5 fF
more than xp: xq's track has the other slicer nets one empty track away, xp's the NMOS row. The
wiring of the whole core is 2.72 pF (slicer_trim.wiring_fF), against 3.19 pF before, most of it on nref
and avss in the array. The extracted netlist holds 666 devices, 256 of them the shorted dummies of the
array's ring that LVS drops, the same count as before.

These loads are still above the schematic's estimates (2 fF on P and Q, 1.5 fF on xp and xq) and above
what we aimed at (P and Q under 8 fF, xp and xq under 5 fF, every other slicer net under 5 fF). P
reaches both halves of XM1, 9 µm apart, and Q both halves of XM2; xp and xq reach across the pair and its
dummies (22 µm), since the cross-coupled XMln1 and XMln2 stand on either side of it, and on to their
loads on the left.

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
| Extraction | C only, 2.72 pF of wiring in all (slicer_trim.wiring_fF), most of it on nref and avss in the array (1.47 pF each); 100 to 135 fF on each joined node of b3 to b5 |
| LU.b and wide-line spacing (layout/layout_rules.py) | no violation; 14 tests pass |
| Planted fault: b1 and b2 unit counts swapped in the map | caught by LVS (b2 levels drawn W = 3 µm against 6 µm) |
| Area | 33,688 µm² (234.6 x 143.6 µm) |
| core_trim_range | open: no range bench in this configuration; one run outside CI misses it (see below) |

LVS reads a copy of the schematic made by `make layout` without the `cparasitic` wire loads of slicer.sp
and trim_dac.sp. The sign-off's LVS refuses ideal elements, and these loads stand for the wiring that the
layout now draws. The copy goes once the loads are removed from the two schematics.

## Not done yet

- The row core_trim_range is not met and has no bench in signoff/newtap_core.toml. The range bench ran once on this
  layout, outside CI, at typ_27C_1v20 with no mismatch: a scratch configuration with only the range
  bench, the rows trim_range_low, trim_range_high, trim_centre_step and trim_step_against_reference,
  and the layout key for slicer_trim, run by `signoff sim CONFIG range --corner typ_27C_1v20 --samples 0`
  on one core. Both slicers of the bench are then the extracted core. The steps pass, but the whole
  range sits 11 mV low (-57.6 / +35.8 mV), so trim_range_high and core_trim_range miss. The same run on
  a variant of this layout with the clock logic and the sign latch swapped in band 2 (P 11.2 fF, Q
  11.5 fF, not committed) gave -44.155 / +45.675 mV with a centre step of 1.605 mV and a step ratio of
  1.098, so the shift follows small changes in the slicer's wiring and its cause is not found yet.
  ss_m40C_1v08 and ff_85C_1v32 were not run.

| Range bench at typ_27C_1v20 | low_mv | high_mv | cover_mv | centre_step_mv | step_31_32_mv | step_ratio | CPU minutes |
|---|---|---|---|---|---|---|---|
| schematic, with the estimated wire loads (run P) | -44.795 | 45.595 | 44.795 | 1.47 | 1.45 | 1.012 | 6.6 |
| extracted, one channel across the core, earlier units and slicer (P 27.1 fF, Q 28.0 fF) | -53.0 | 35.8 | 35.8 | 1.38 | 0.46 | | about 45 |
| extracted, this layout (P 11.6 fF, Q 11.8 fF) | -57.595 | 35.835 | 35.835 | 1.51 | 1.61 | 1.033 | 26.1 |

- The same layout's extraction with its parallel devices merged and its shorted dummies dropped
  (scripts/merge_parallel.py, doc/failures/core_extracted_cpu.md), given to the range bench as the
  netlist of slicer_trim in a scratch configuration, at ss_m40C_1v08 with no mismatch: -54.615 /
  +37.015 mV, cover 37.015 mV, centre step 1.495 mV, static step 1.3616 mV, step ratio 1.098,
  compression 0.983, in 6.2 CPU minutes (the schematic: 5.3). The range is off centre there too, and
  the step ratio misses its 1.05.
- P and Q (11.6 and 11.8 fF), xp and xq (13.9 and 16.4 fF) and most other slicer nets stay above the
  aims of 8, 5 and 5 fF, and xp and xq are 17% apart. Tried on the way and not kept: XMeq drawn whole
  instead of in two halves (P 9.1 fF, Q 9.4 fF, 3.8% apart); P, Q, xp and xq beside the PMOS row
  instead of the NMOS row (P 10.9 fF, Q 10.7 fF, xp 14.5 fF, xq 17.5 fF); a 0.85 µm gap between row
  devices instead of 1 µm (P 12.2 fF, Q 12.1 fF).
- The tp and tq lines between the bands stand 15.6 and 16.3 µm from the middle, not at mirror places.
- The tail mirror XMtd and XMt (40/2 µm, four fingers each) are placed side by side, not interleaved.
- The trim units' Metal1 gate lines and the array's ptap1 stripes make nref and avss large nets (1.47 pF
  each in the extraction), which is harmless on bias nets but has not been simulated, nor have the
  100 to 135 fF that the joining adds on each stack node of b3 to b5.
- No LEF is written, and the density and antenna rules are not run.
