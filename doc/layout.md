# Layout of the core slicer_trim

The drawn core is one StrongARM slicer with its 6-bit trim DAC, the subcircuit slicer_trim of the
schematic. `make layout` runs layout/slicer_trim.py, which places the kit's PCells (nmos, pmos, ptap1,
ntap1, cmim) with klayout.db and draws every wire as a straight rectangle at computed coordinates. The
device sizes sit in one table at the top of the script, one line a device, so a size change in
slicer.sp or trim_dac.sp is a one-line edit there. The core is 236.5 x 150.8 µm (35,655 µm²).

![slicer_trim layout](plots/slicer_trim_layout.png)

## Floorplan

From the bottom up the core holds:

| Region | y (µm) | Content |
|---|---|---|
| Trim array | -1 to 100 | 81 trim units and a ring of 64 dummy units, 5 columns by 29 rows, with a ptap1 stripe under every row; the Metal2 tracks and Metal3 buses that join the stack nodes |
| NMOS row | 100 to 112 | every NMOS of the slicer and of the trim DAC's cascodes, switches and inverters, on one ptap1 stripe |
| Channel | 112 to 138 | one horizontal Metal3 track for every signal net, 0.5 µm pitch |
| PMOS row | 138 to 142 | every PMOS, mirrored so that its gate and pins face the channel, in one NWell |
| ntap1 stripe | 142 to 144 | avdd, ties the NWell |
| MIM | 134 to 149, right end | XCc, 14 x 14 µm, over the free right end of the channel |

Every pin of a row device reaches the channel on one vertical line: Metal2 from the NMOS row, and Metal4
from the PMOS row (through a stacked Via1 to Via3 on the pin), each with a via onto its net's track.
Pins on avss or avdd run straight down (up) in Metal1 to their tap stripe instead. Gates are contacted
on a poly strip 0.45 µm to the left of the device, so that a gate line never crowds a source or drain
line. The MIM uses only Metal5, MIM and TopMetal1, so it sits over the channel: its Metal5 bottom plate
drops to the nref track through Via4 and Via3, and a TopMetal1 tab off the top plate reaches a Metal5
island that drops to the itrim track.

## Trim array

A unit is four 1.5/10 µm devices in series. The script abuts the four PCells so that neighbouring devices
share a source/drain region, which gives a 41.8 x 1.5 µm Activ strip with a gate contact on each 10 µm
gate and one Metal1 gate line along the row. The unit's drain is on its left end and its source,
tied to the ptap1 stripe below, on its right end. Each of the three real columns has a channel on its
left with one vertical Metal2 track for each of nref, tp, tq and b5 to b0. A unit's drain reaches the
track of its net by a Metal1 stub, and the gate line meets the nref track in every channel. A track
starts at the lowest unit of its net in that column and runs up through a gap in the NMOS row into the
main channel, so the tp and tq lines are the same length.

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
dummy, M1, M2, M2, M1, dummy, and LVS merges each pair of halves. The halves and the devices on P and Q
(XMcp, XMhp on the left, XMhq, XMcq on the right, and XMrp, XMeq, XMrq above) are placed as mirror
images about the pair's centre. The right-hand devices are drawn mirrored, with their gate contact on
the right, and XM2's halves have source and drain swapped, so that P and Q each see the same neighbours:
the NMOS pins run inp, cs, p, inn, q, cs on the left and cs, q, inn, p, cs, inp on the right. XMeq is
split the same way into two 0.5 µm halves.

P and Q take neighbouring Metal3 tracks of one length, with an empty track on each side and then the
two quiet bias lines itail and itrim, which run at least as far. The clock takes the track farthest
from them. The extracted capacitances (Magic, C only, typical corner) are:

| Net | Total (fF) | Net | Total (fF) |
|---|---|---|---|
| p | 27.1 | q | 28.0 |
| xp | 46.4 | xq | 43.7 |
| tp | 63.0 | tq | 62.6 |

P and Q couple to each other by 12.0 fF, most of it along their tracks. The remaining 0.8 fF between P
and Q comes mostly from inn, which couples 2.0 fF to P and 2.8 fF to Q. The schematic's estimated wire
loads were 2 fF on P and Q and 1.5 fF on xp and xq, so the extracted core is slower than the schematic.
Its range and offset figures need a run on the extracted netlist.

## Ties and wells

Every row of trim units has a ptap1 stripe 0.5 µm below its Activ, and the NMOS row sits on its own
stripe, so no N+ Activ is more than about 11 µm from a substrate tie. All stripes are joined in Metal1 at
both ends of the array and carry the avss label. The PMOS row shares one NWell with the ntap1 stripe
(1 µm wide, to meet the kit's nBuLay width) on avdd.

layout/layout_rules.py measures two rules on the GDS, and tests/test_layout_rules.py runs it on the
drawn core and on small cases that it draws itself:

- LU.b: every part of an N+ Activ outside NWell lies within 20 µm of a P+ tie outside NWell.
- the space beside a wide line: 0.22 µm on Metal1 beside a line wider than 0.3 µm, 0.24 µm on Metal2 to
  Metal5 beside one wider than 0.39 µm, each over a parallel run above 1 µm; 0.6 µm where the width and
  the run pass 10 µm; 5 µm on TopMetal2 beside lines wider than 5 µm over a run above 50 µm.

## Ports

The ports are labelled in the top cell: inp, inn, clk, t5 to t0, itail, itrim and sgn on their Metal3
track, avss on the NMOS row's ptap1 stripe and avdd on the ntap1 stripe, both in Metal1.

## Results

`make layout`, then `signoff run signoff/newtap_core.toml --only lock,drc,lvs,pex,faults`:

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck, one thread | no violation (density and antenna rules not run) |
| LVS, Magic and netgen | match, 112 devices and 14 ports, 256 shorted dummy devices dropped |
| Extraction | C only, 3.19 pF of wiring in all (slicer_trim.wiring_fF), most of it on nref and avss in the array; 100 to 130 fF on each joined node of b3 to b5 |
| LU.b and wide-line spacing (layout/layout_rules.py) | no violation |
| Planted fault: b1 and b2 unit counts swapped in the map | caught by LVS (b2 levels drawn W = 3 µm against 6 µm) |
| Area | 35,655 µm² (236.5 x 150.8 µm) |

LVS reads a copy of the schematic made by `make layout` without the `cparasitic` wire loads of slicer.sp
and trim_dac.sp. The sign-off's LVS refuses ideal elements, and these loads stand for the wiring that the
layout now draws. The copy goes once the loads are removed from the two schematics.

## Not done yet

- The range bench has not run on this layout, with 1.5/10 units, joined stack nodes and the new slicer
  (XMlz, XMhp and XMhq 0.5 µm, done on top of ng1); the figures below are from the previous layout.
- The row core_trim_range is not met yet. Its range bench ran once on the first extraction, at
  typ_27C_1v20 only, when P and Q carried 40.3 and 47.4 fF: the thresholds at codes 0 and 63 were
  -97.1 and -1.4 mV (the schematic gives -46.6 and +46.7 mV), so the whole range moved by -49 mV, with a
  centre step of 2.08 mV. A static operating point of the extracted core at codes 0 and 32 shows every
  unit steered as drawn, so the shift comes from the evaluation, and we took the P and Q imbalance as its
  first suspect. On the rebalanced layout (P 27.1 fF, Q 28.0 fF) the same run gives -53.0 and +35.8 mV,
  so the shift fell to about -9 mV, but the cover of 35.8 mV is still short of 40 mV. The step at the
  31 to 32 carry is 0.46 mV against 1.38 mV at the centre, which points at the b5 units or their wiring.
  ss_m40C_1v08 and ff_85C_1v32 were not run. One run of the bench on the extracted core takes about
  45 CPU minutes against 4 on the schematic.

| Range bench at typ_27C_1v20, extracted | low_mv | high_mv | cover_mv | centre_step_mv | step_31_32_mv |
|---|---|---|---|---|---|
| first layout (P 40.3 fF, Q 47.4 fF) | -97.1 | -1.4 | -1.4 | 2.08 | 3.20 |
| rebalanced layout (P 27.1 fF, Q 28.0 fF) | -53.0 | 35.8 | 35.8 | 1.38 | 0.46 |
- The tail mirror XMtd and XMt (40/2 µm, four fingers each) are placed side by side, not interleaved.
- The trim units' Metal1 gate lines and the array's ptap1 stripes make nref and avss large nets (1.48 and
  1.54 pF in the extraction), which is harmless on bias nets but has not been simulated, nor have the
  100 to 130 fF that the joining adds on each stack node of b3 to b5.
- No LEF is written, and the density and antenna rules are not run.
