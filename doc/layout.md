# Layout of the core slicer_trim

The drawn core is one StrongARM slicer with its 6-bit trim DAC, the subcircuit slicer_trim of the
schematic. `make layout` runs layout/slicer_trim.py, which places the kit's PCells (nmos, pmos, ptap1,
ntap1, cmim) with klayout.db and draws every wire as a straight rectangle at computed coordinates. The
device sizes sit in one table at the top of the script, one line a device, so a size change in
slicer.sp or trim_dac.sp is a one-line edit there; the row lists below the table give each device's
place. The core is 234.6 x 147.1 µm (34,508 µm²); the trim array sets its width, and the slicer takes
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
| Band 2 PMOS | 118 to 120 | 55 to 101 | the slicer's PMOS; XMrp, XMeq and XMrq, with XMlp1 and XMlp2 beside them, centred on the middle |
| Band 2 channel | 121 to 133 | 45 to 139 | 24 Metal3 tracks: P, Q, xp, xq, inp and inn on tracks of their own, then the other slicer nets |
| Band 2 NMOS | 135 to 146 | 45 to 141 | the slicer's NMOS on a ptap1 stripe at the top; the input pair centred on the middle |
| MIM | 101 to 115 | 130 to 144 | XCc, 14 x 14 µm, right of band 1's rows |

In band 2 the left part holds the clock buffer, the gpq and gtl drivers, the done logic and the sign
latch (XMci1, XMg3 to XMg5, XMd3, XMd4, XMd7, XMd8, XMa3, XMa4, XMb3, XMb4 in NMOS; XMcp1, XMg1, XMg2,
XMg6, XMd1, XMd2, XMd5, XMd6, XMa1, XMa2, XMb1, XMb2 in PMOS). Then come the latch tail's XMlz and XMlt
and the loads of xp and xq: XMiq, XMo4, XMo3, XMip in NMOS and XMjq, XMo2, XMo1, XMjp in PMOS. Around
the input pair, the devices on P, Q, xp and xq are mirror images about the middle:

    NMOS   XMln1  XMcp  XMhp  dummy XM1 XM2 | XM2 XM1 dummy  XMhq  XMcq  XMln2   then XMts, XMt, XMtd
    PMOS                XMlp1  XMrp  XMeq | XMeq  XMrq  XMlp2

The tail mirror XMt and XMtd and the tail switch XMts sit right of the pair, away from the clock.

Every pin of a row device reaches its band's channel on one vertical line: Metal2 from the row below
the channel, and Metal4 from the row above it (through a stacked Via1 to Via3 on the pin), each with a
via onto its net's track. A net's track runs only between its own outermost pins. Pins on avss or avdd
run straight in Metal1 to their tap stripe instead. Gates are contacted on a poly strip 0.45 µm beside
the device, so that a gate line never crowds a source or drain line.

The script packs the tracks: P, Q, xp, xq, inp and inn first, then every other net on the track nearest
the NMOS row that is free over its span (0.8 µm end to end), nets taken from the left. Three nets run
between the bands, each on one Metal2 line in a slot of the rows: tp and tq, from the steering switches
to the cascodes XMcp and XMcq beside the pair, 16.2 µm left and 16.8 µm right of the middle, and itrim.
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

P, Q, xp, xq and the inputs have tracks of their own next to the NMOS row, in the order (empty), inp,
(empty), xp, (empty), p, (empty), q, (empty), xq, (empty), inn, three empty tracks, from the NMOS row
down. Each of these tracks is kept free of other nets over the joined span of the six nets, so no other
net runs beside them. Each of P and Q has the latch node of its own side one empty track away, and each
latch node the input of its own side, so xp couples to inp as xq does to inn (0.89 and 0.94 fF). Each
track runs between its own net's outermost pins (P 19.3 µm, Q 18.0 µm, xp 43.0 µm, xq 44.8 µm). inn's
gate contacts stand in the middle of the pair and inp's at its ends, so inn's track is drawn over inp's
span (16.1 µm each). The clock, clkb and done stay left of the joined span; gpq, gtl and doneb cross it
on tracks beyond the empty ones, and gpq reaches the gates of XMrp, XMrq and XMeq beside P and Q.

The loads of xp and xq outside the latch sit left of the pair, in NMOS XMlz, XMiq (mirrored), XMo4,
XMo3, XMip (mirrored), then the latch's XMln1, and in PMOS XMlt, XMjq, XMo2 (mirrored), XMo1, XMjp
(mirrored), then XMlp1. XMlz and XMlt stand at the outer end: on the earlier layout their tl and gtl
pins stood next to gate contacts of xq, and tl and gtl coupled 0.75 and 1.0 fF more to xq than to xp. We
extracted the 16 orientations of each row's four load devices and kept the one with the smallest
difference between xp and xq, in total and in coupling to the clocked nets. The series PMOS XMo1 and
XMo2 of the done NOR cannot be made symmetric, so dn1 still couples 0.35 fF more to xq than to xp.

Extracted wiring capacitance of the slicer's nets and of tp and tq (Magic, C only, typical; each net's
capacitors summed, couplings included) on the layout with one channel across the whole core, on the
earlier layout with two bands, and on the present one:

| Net | one channel (fF) | earlier bands (fF) | now (fF) | Net | one channel (fF) | earlier bands (fF) | now (fF) |
|---|---|---|---|---|---|---|---|
| p | 27.1 | 11.6 | 12.8 | q | 28.0 | 11.8 | 12.7 |
| xp | 46.4 | 13.9 | 14.8 | xq | 43.7 | 16.4 | 14.7 |
| tp | 63.0 | 37.8 | 38.4 | tq | 62.6 | 36.7 | 37.4 |
| cs | 20.8 | 13.2 | 16.4 | ct | 10.8 | 6.0 | 6.0 |
| clk | 15.8 | 7.7 | 8.5 | clkb | 21.5 | 9.7 | 11.3 |
| gpq | 30.1 | 22.2 | 22.2 | gtl | 15.8 | 9.6 | 14.1 |
| done | 30.7 | 12.8 | 14.4 | doneb | 29.1 | 23.6 | 25.1 |
| xpqn | 14.9 | 16.5 | 15.9 | dn1 | 2.5 | 2.7 | 3.9 |
| nd1 | 7.8 | 2.9 | 3.0 | nd2 | 8.2 | 2.8 | 2.7 |
| ng1 | 2.6 | 4.7 | 5.2 | tl | 37.2 | 7.6 | 9.2 |
| xpb | 42.3 | 11.7 | 12.9 | xqb | 34.2 | 10.7 | 11.5 |
| na | 10.1 | 2.1 | 2.1 | nb | 11.2 | 3.8 | 2.2 |
| sgn | 26.4 | 11.7 | 12.3 | sgnb | 30.5 | 12.9 | 13.1 |
| inp | 11.0 | 10.9 | 5.1 | inn | 10.0 | 8.1 | 6.6 |
| itail | 37.1 | 25.6 | 25.6 | itrim | 46.2 | 18.6 | 18.4 |

Every column comes from `signoff extract signoff/newtap_core.toml slicer_trim` on the GDS of `make
layout`, with the capacitors of build/extracted/slicer_trim.spice summed by net. P and Q are now 0.2%
apart and xp and xq 1.1% (on the earlier layout 1.7% and 17%). P couples 5.5 fF to Q (4.0 fF on the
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
of it on nref and avss in the array. The extracted netlist holds 666 devices, 256 of them the shorted
dummies of the array's ring that LVS drops, the same count as before.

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
| Extraction | C only, 2.73 pF of wiring in all (slicer_trim.wiring_fF), most of it on nref and avss in the array (1.47 pF each); 100 to 135 fF on each joined node of b3 to b5 |
| LU.b and wide-line spacing (layout/layout_rules.py) | no violation; 14 tests pass |
| Planted fault: b1 and b2 unit counts swapped in the map | caught by LVS (b2 levels drawn W = 3 µm against 6 µm) |
| Area | 34,508 µm² (234.6 x 147.1 µm) |
| core_trim_range | open: no range bench in this configuration; one run outside CI meets it (see below) |

LVS reads a copy of the schematic made by `make layout` without the `cparasitic` wire loads of slicer.sp
and trim_dac.sp. The sign-off's LVS refuses ideal elements, and these loads stand for the wiring that the
layout now draws. The copy goes once the loads are removed from the two schematics.

## Not done yet

- The row core_trim_range has no bench in signoff/newtap_core.toml. The range bench ran outside CI at
  typ_27C_1v20 with no mismatch, in a scratch configuration with only the range bench, the rows
  trim_range_low, trim_range_high, trim_centre_step and trim_step_against_reference, and for slicer_trim
  either the layout key (every unit drawn) or, by the netlist key, the extraction with its parallel
  devices merged and its shorted dummies dropped (scripts/merge_parallel.py,
  doc/failures/core_extracted_cpu.md), run by `signoff sim CONFIG range --corner typ_27C_1v20 --samples
  0` on one core. Both slicers of the bench are then the extracted core. On this layout the range is
  -47.4 / +52.1 mV, with a centre step of 1.445 mV and a step ratio of 0.974, so the four rows and
  core_trim_range pass at typical. Two figures still show that the slicer's wiring is not clean: the
  range is centred 2.35 mV high, and the compression, the larger end step over the centre step, is 1.093
  against the 1.05 of trim_step_compression. The earlier layout missed by 11 mV (failure note "Trim range
  of the extracted core shifted low"). ss_m40C_1v08 and ff_85C_1v32 were not run on this layout.

| Range bench at typ_27C_1v20 | low_mv | high_mv | cover_mv | centre_step_mv | step_31_32_mv | step_ratio | CPU minutes |
|---|---|---|---|---|---|---|---|
| schematic, with the estimated wire loads (run P) | -44.795 | 45.595 | 44.795 | 1.47 | 1.45 | 1.012 | 6.6 |
| schematic, with the estimated wire loads, scratch configuration | -46.705 | 46.655 | 46.655 | 1.48 | 1.51 | 1.008 | 3.7 |
| extracted, one channel across the core, earlier units and slicer (P 27.1 fF, Q 28.0 fF) | -53.0 | 35.8 | 35.8 | 1.38 | 0.46 | | about 45 |
| extracted, earlier two-band layout (P 11.6 fF, Q 11.8 fF) | -57.595 | 35.835 | 35.835 | 1.51 | 1.61 | 1.033 | 26.1 |
| the same, merged | -60.915 | 37.135 | 37.135 | 1.54 | 1.55 | 1.038 | 5.8 |
| extracted, this layout, merged | -47.445 | 52.145 | 47.445 | 1.445 | 1.39 | 0.974 | 5.3 |

- On the way to this layout, three variants of band 2's tracks were extracted, merged and run the same
  way, and not kept. Each gave a range centred 1 to 6 mV off and a worse compression:

| Variant (merged, typ_27C_1v20) | low_mv | high_mv | centre_step_mv | step_31_32_mv | step_ratio | compression |
|---|---|---|---|---|---|---|
| itrim on a fixed track below xq, inputs packed (gpq 3.3 fF to itrim, gpq 2.1 fF and doneb 2.8 fF to inp) | -56.905 | 45.435 | 1.25 | 0.89 | 0.842 | 1.408 |
| four empty tracks below xq, inputs packed (cs 5.0 fF to itrim) | -51.545 | 41.175 | 1.305 | 1.19 | 0.879 | 1.180 |
| this layout with itrim on a fixed track between empty ones below inn | -49.295 | 51.845 | 1.41 | 1.27 | 0.950 | 1.177 |

  The steps seem to follow what couples into the trim side, which the slicer-only experiments of the
  failure note do not see: with the first variant's slicer capacitance added to the schematic, trim
  nets on avss, the steps were 1.495 and 1.55 mV with a compression of 0.997. On this layout the keeper
  line tp still couples to gpq, doneb and xq (0.31, 0.30 and 0.33 fF) where tq couples to cs (0.44 fF),
  and itrim to doneb (1.82 fF), since the Metal2 lines of the slots and the packed tracks do not come
  out symmetric. Placing those tracks is the next step.
- The earlier layout's extraction, merged, at ss_m40C_1v08 with no mismatch: -54.615 / +37.015 mV,
  cover 37.015 mV, centre step 1.495 mV, static step 1.3616 mV, step ratio 1.098, compression 0.983,
  in 6.2 CPU minutes (the schematic: 5.3). This layout has not been run at ss_m40C_1v08.
- P and Q (12.8 and 12.7 fF), xp and xq (14.8 and 14.7 fF) and most other slicer nets stay above the
  aims of 8, 5 and 5 fF. Tried on the way and not kept: XMeq drawn whole instead of in two halves
  (P 9.1 fF, Q 9.4 fF, 3.8% apart); P, Q, xp and xq beside the PMOS row instead of the NMOS row (P 10.9
  fF, Q 10.7 fF, xp 14.5 fF, xq 17.5 fF); a 0.85 µm gap between row devices instead of 1 µm (P 12.2 fF,
  Q 12.1 fF).
- The tp and tq lines between the bands stand 16.2 and 16.8 µm from the middle, not at mirror places.
- The tail mirror XMtd and XMt (40/2 µm, four fingers each) are placed side by side, not interleaved.
- The trim units' Metal1 gate lines and the array's ptap1 stripes make nref and avss large nets (1.47
  pF each in the extraction), which is harmless on bias nets but has not been simulated, nor have the
  100 to 135 fF that the joining adds on each stack node of b3 to b5.
- No LEF is written, and the density and antenna rules are not run.
