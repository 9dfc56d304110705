#!/usr/bin/env python3
"""Draws the NEWTAP core slicer_trim on IHP SG13G2 and writes build/gds/slicer_trim.gds."""

import os
import sys

PDK_PY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [PDK_PY, os.path.join(PDK_PY, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402

# device table: name, drain, gate, source, type, w, l, fingers
# Sizes follow spice/slicer.sp and spice/trim_dac.sp; a size change is one edit here.
DEVICES = """
Mci1  clkb  clk   avss  nmos 0.5 0.13 1
Mcp1  clkb  clk   avdd  pmos 1   0.13 1
Mo1   dn1   xp    avdd  pmos 1   0.13 1
Mo2   xpqn  xq    dn1   pmos 1   0.13 1
Mo3   xpqn  xp    avss  nmos 0.3 0.13 1
Mo4   xpqn  xq    avss  nmos 0.3 0.13 1
Md1   done  xpqn  avdd  pmos 0.5 0.13 1
Md2   done  doneb avdd  pmos 0.5 0.13 1
Md3   done  xpqn  nd1   nmos 0.5 0.13 1
Md4   nd1   doneb avss  nmos 0.5 0.13 1
Md5   doneb clkb  avdd  pmos 0.5 0.13 1
Md6   doneb done  avdd  pmos 0.5 0.13 1
Md7   doneb clkb  nd2   nmos 0.5 0.13 1
Md8   nd2   done  avss  nmos 0.5 0.13 1
Mg2   ng1   done  avdd  pmos 2   0.13 1
Mg1   gpq   clk   ng1   pmos 2   0.13 1
Mg3   gpq   clk   avss  nmos 1   0.13 1
Mg4   gpq   done  avss  nmos 1   0.13 1
Mg5   gtl   gpq   avss  nmos 2   0.13 1
Mg6   gtl   gpq   avdd  pmos 1   0.13 1
Mtd   itail itail avss  nmos 40  2    4
Mt    ct    itail avss  nmos 40  2    4
Mts   cs    doneb ct    nmos 4   0.13 1
M1    p     inp   cs    nmos 5   2    1
M2    q     inn   cs    nmos 5   2    1
Mrp   p     gpq   avdd  pmos 1   0.13 1
Mrq   q     gpq   avdd  pmos 1   0.13 1
Meq   p     gpq   q     pmos 2   0.13 1
Mlt   tl    gtl   avdd  pmos 8   0.13 1
Mlz   tl    gtl   avss  nmos 0.3 0.13 1
Mlp1  xp    xq    tl    pmos 8   0.26 1
Mlp2  xq    xp    tl    pmos 8   0.26 1
Mln1  xp    xq    avss  nmos 2   0.13 1
Mln2  xq    xp    avss  nmos 2   0.13 1
Mhp   xp    p     avss  nmos 2   0.13 1
Mhq   xq    q     avss  nmos 2   0.13 1
Mip   xpb   xp    avss  nmos 0.5 0.13 1
Mjp   xpb   xp    avdd  pmos 0.5 0.13 1
Miq   xqb   xq    avss  nmos 0.5 0.13 1
Mjq   xqb   xq    avdd  pmos 0.5 0.13 1
Ma1   sgn   xpb   avdd  pmos 0.5 0.13 1
Ma2   sgn   sgnb  avdd  pmos 0.5 0.13 1
Ma3   sgn   xpb   na    nmos 0.5 0.13 1
Ma4   na    sgnb  avss  nmos 0.5 0.13 1
Mb1   sgnb  xqb   avdd  pmos 0.5 0.13 1
Mb2   sgnb  sgn   avdd  pmos 0.5 0.13 1
Mb3   sgnb  xqb   nb    nmos 0.5 0.13 1
Mb4   nb    sgn   avss  nmos 0.5 0.13 1
Mcd   itrim itrim nref  nmos 1   0.5  1
Mcp   p     itrim tp    nmos 1   0.5  1
Mcq   q     itrim tq    nmos 1   0.5  1
Msq5  tq    t5    b5    nmos 0.5 0.13 1
Msp5  tp    n5    b5    nmos 0.5 0.13 1
Msq4  tq    t4    b4    nmos 0.5 0.13 1
Msp4  tp    n4    b4    nmos 0.5 0.13 1
Msq3  tq    t3    b3    nmos 0.5 0.13 1
Msp3  tp    n3    b3    nmos 0.5 0.13 1
Msq2  tq    t2    b2    nmos 0.5 0.13 1
Msp2  tp    n2    b2    nmos 0.5 0.13 1
Msq1  tq    t1    b1    nmos 0.5 0.13 1
Msp1  tp    n1    b1    nmos 0.5 0.13 1
Msq0  tq    t0    b0    nmos 0.5 0.13 1
Msp0  tp    n0    b0    nmos 0.5 0.13 1
Min5  n5    t5    avss  nmos 0.3 0.13 1
Mip5  n5    t5    avdd  pmos 0.5 0.13 1
Min4  n4    t4    avss  nmos 0.3 0.13 1
Mip4  n4    t4    avdd  pmos 0.5 0.13 1
Min3  n3    t3    avss  nmos 0.3 0.13 1
Mip3  n3    t3    avdd  pmos 0.5 0.13 1
Min2  n2    t2    avss  nmos 0.3 0.13 1
Mip2  n2    t2    avdd  pmos 0.5 0.13 1
Min1  n1    t1    avss  nmos 0.3 0.13 1
Mip1  n1    t1    avdd  pmos 0.5 0.13 1
Min0  n0    t0    avss  nmos 0.3 0.13 1
Mip0  n0    t0    avdd  pmos 0.5 0.13 1
"""

# trim unit, four devices in series; a group of n units is one stack n units wide in trim_dac.sp
UNIT_W, UNIT_L, UNIT_STACK = 1.5, 10.0, 4

# MIM between itrim (top plate) and nref
CAP_W, CAP_L = 14.0, 14.0

# unit groups: drain net and unit count, as in trim_dac.sp
GROUPS = [("nref", 16), ("tp", 1), ("tq", 1), ("b5", 32), ("b4", 16), ("b3", 8), ("b2", 4), ("b1", 2), ("b0", 1)]

# unit array: real columns and rows, one dummy unit on every side
COLUMNS, ROWS = 3, 27

# Floorplan over the array: band 1 holds the trim DAC's switches, bit inverters and reference cascode
# (NMOS below its channel, PMOS above); band 2 holds the slicer (PMOS below its channel, NMOS above);
# the two PMOS rows share one NWell and ntap1 stripe. Rows run left to right. The input pair and the
# PMOS between P and Q are centred on the array's middle, between the tp and tq tracks of columns 0 and 2.
# "|" is the gap over column 1's array tracks; "@net" is a slot where net's Metal2 line runs from
# band 1 up to band 2; "~" is a spacer.
TRIM_NMOS = ["Min5", "Msp5", "Min4", "Msp4", "Min3", "Msp3", "Min2", "Msp2", "Min1", "Msp1", "Min0", "Msp0",
             "|", "Msq0", "Msq1", "Msq2", "Msq3", "Msq4", "Msq5", "Mcd"]
TRIM_PMOS = ["Mip5", "Mip4", "Mip3", "Mip2", "Mip1", "Mip0"]
# clock and done logic and the sign latch on the left, away from P and Q. The loads of xp and xq
# outside the latch sit left of the pair; their order and orientation (MIRRORED) were chosen on the
# extraction so that xp and xq carry the same load and the same coupling to the clocked nets.
SLICER_NMOS = ["Mci1", "Mg3", "Mg4", "Mg5", "Md8", "Md7", "Md4", "Md3", "Ma4", "Ma3", "Mb3", "Mb4",
               "Mlz", "Miq", "Mo4", "Mo3", "Mip", "Mln1", "@itrim_l", "@tp", "Mcp", "Mhp",
               "MdumL", "M1a", "M2a", "M2b", "M1b", "MdumR",
               "Mhq", "Mcq", "@tq", "@itrim_r", "Mln2", "Mts", "Mt", "Mtd"]
SLICER_PMOS = ["Mcp1", "Mg1", "Mg2", "Mg6", "Md5", "Md6", "Md1", "Md2", "Ma1", "Ma2", "Mb1", "Mb2",
               "Mlt", "~", "Mjq", "Mo2", "Mo1", "Mjp", "Mlp1", "Mrp", "Meqa", "Meqb", "Mrq", "Mlp2"]
# the pair of devices whose middle sits on the array's middle, in each row
CENTRED = {"slicer_nmos": ("M2a", "M2b"), "slicer_pmos": ("Meqa", "Meqb"), "trim_nmos": ("Msp0", "Msq0")}
# drawn mirrored, gate contact on the right: the Q side of the pair and latch, and some loads of xp and xq
MIRRORED = {"Mip", "Miq", "Mjp", "Mo2", "M2a", "M1b", "MdumR", "Mcq", "Mhq", "Mln2", "Meqb", "Mrq", "Mlp2",
            "Msq0", "Msq1", "Msq2", "Msq3", "Msq4", "Msq5"}
# drawn as two parallel halves (a, b), and halves with source and drain swapped. The pins run
# inp, cs, p, q, cs, inn | inn, cs, q, p, cs, inp, so that no input gate lies beside P or Q, and
# gpq, q, p | q, p, gpq.
SPLIT = ["M1", "M2", "Meq"]
SWAPPED = {"Meqb"}
# itrim reaches the cascode gates on two lines of its own, one beside each cascode, so that band 2
# holds only the two short pieces itrim_l and itrim_r between those lines and the gates
SLOT_NET = {"itrim_l": "itrim", "itrim_r": "itrim"}
GATE_PIECE = {"Mcp": "itrim_l", "Mcq": "itrim_r"}
GRID = 0.005            # drawing grid
PMOS_LEAD = 4.0         # band 2's PMOS row starts this much left of its NMOS row
SPACER = 1.8            # "~": room between XMlt's tl and gtl lines and XMjq's xq gate line
CENTRE_GAP = 9.4        # "|": clears column 1's array tracks
SLOT = 1.4              # "@net": room for one Metal2 line (@itrim_l and @itrim_r carry itrim)
# band 2's tracks beside the NMOS row, "" empty: P and Q in the middle, each with the latch node and
# then the input of its own side one empty track away, and no other net beside them; then tp and tq,
# and the two pieces of itrim, each pair on one track at mirror places
PAIR_TRACKS = ["", "inp", "", "xp", "", "p", "", "q", "", "xq", "", "inn", "", "tp tq", "", "itrim_l itrim_r", "", ""]
# band 1: the lines from the array first, the bit nodes beside each other and apart from the code
# lines, which follow after an empty track; itrim on the top track, after an empty one
BAND1_TRACKS = ["nref", "tp tq", "b5", "b4", "b3", "b2", "b1", "b0", ""]
BAND1_LAST = ["itrim"]
# inn's gates sit in the middle of the pair and inp's at its ends: inn's track runs as far as inp's
SAME_SPAN = {"inn": "inp"}

PORTS = ["inp", "inn", "clk", "t5", "t4", "t3", "t2", "t1", "t0", "itail", "itrim", "sgn", "avdd", "avss"]
RAILS = {"avss", "avdd"}

# layers (layer, datatype)
L = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), m1pin=(8, 2), m2=(10, 0), m2pin=(10, 2),
         psd=(14, 0), via1=(19, 0), via2=(29, 0), m3=(30, 0), m3pin=(30, 2), nwell=(31, 0), mim=(36, 0),
         via3=(49, 0), m4=(50, 0), via4=(66, 0), m5=(67, 0), topvia1=(125, 0), tm1=(126, 0))

# pitches and offsets (um)
DEVICE_GAP = 1.0        # Activ to Activ between row devices, room for the next gate contact
GATE_X = -0.45          # gate contact, left of the device's Activ
TRACK_PITCH = 0.5       # Metal3 tracks of the channel, Metal2 tracks of the array
TRACK_W = 0.24
UNIT_PITCH_X = 10.38    # abutted devices of a unit share their source and drain
ROW_PITCH = 3.5
JOIN_X = 1.0            # first joining track, right of a stack node
JOIN_Y = 0.6            # joining stubs, above the unit's Activ bottom
CHANNEL_NETS = ["nref", "tp", "tq", "b5", "b4", "b3", "b2", "b1", "b0"]
CHANNEL_W = 0.8 + (len(CHANNEL_NETS) - 1) * TRACK_PITCH + 0.8
# tp's units are in column 0 and tq's in column 2: tq takes tp's place in its channel, so that each
# runs beside nref on one side and an empty place, then b5, on the other
CHANNEL_PLACE = {"tq": "tp"}


def unit_map(columns=COLUMNS, rows=ROWS, groups=GROUPS):
    """Drain net of every array slot (column, row), common-centroid by bit.

    The centre slot takes the one-unit group, and every other slot is paired with its mirror
    through the centre, so each group of an even count has its centroid on the centre slot.
    tp and tq, one unit each, sit either side of the centre. The pairs are dealt out to the groups by
    a weighted round robin over the half array, which spreads each group over it.
    """
    slots = [(c, r) for r in range(rows) for c in range(columns)]
    centre = (columns // 2, rows // 2)
    half = [s for s in slots if (s[1], s[0]) < (centre[1], centre[0])]
    mirror = {s: (columns - 1 - s[0], rows - 1 - s[1]) for s in slots}
    counts = dict(groups)
    odd = [n for n, k in groups if k == 1 and n not in ("tp", "tq")]
    pairs = {n: k // 2 for n, k in groups if n not in ("tp", "tq") and k > 1}
    # tp and tq in the centre row, either side of the centre slot, so their wiring matches
    beside = (centre[0] - 1, centre[1])
    half.remove(beside)
    total = sum(pairs.values())
    assert len(half) == total and len(odd) == 1, (len(half), total, odd)
    given = {n: 0 for n in pairs}
    order = []
    for i in range(total):
        name = min(pairs, key=lambda n: ((given[n] + 0.5) / pairs[n] if given[n] < pairs[n] else 9e9, n))
        given[name] += 1
        order.append(name)
    nets = {centre: odd[0], beside: "tp", mirror[beside]: "tq"}
    for slot, name in zip(half, order):
        nets[slot] = nets[mirror[slot]] = name
    for name, k in counts.items():
        assert sum(1 for n in nets.values() if n == name) == k, name
    return nets


class Drawing:
    def __init__(self):
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("slicer_trim")
        self.layers = {k: self.layout.layer(*v) for k, v in L.items()}
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        return self.pcells[key]

    def place(self, cell, x, y, rot=0, mirror=False, parent=None):
        t = db.DCplxTrans(1, rot, mirror, x, y)
        (parent or self.top).insert(db.DCellInstArray(cell.cell_index(), t))

    def via(self, layer, x, y, below, above, cell=None):
        """one 0.19 um via with its landing pads"""
        h = 0.095
        self.box(layer, x - h, y - h, x + h, y + h, cell)
        for pad in (below, above):
            if pad:
                self.box(pad, x - 0.145, y - 0.145, x + 0.145, y + 0.145, cell)


def um(v):
    return f"{v:g}u"


def devices():
    rows = []
    for line in DEVICES.strip().splitlines():
        name, d, g, s, kind, w, l, ng = line.split()
        rows.append(dict(name=name, d=d, g=g, s=s, kind=kind, w=float(w), l=float(l), ng=int(ng)))
    return rows


class Device:
    """A row device in its own frame: Activ from x 0 and y 0 to y w, the channel side up."""

    def __init__(self, draw, name, kind, w, l, ng, pins):
        self.draw, self.name, self.kind, self.w, self.l, self.ng = draw, name, kind, w, l, ng
        self.cell = draw.layout.create_cell(f"dev_{name}")
        finger = w / ng
        pc = draw.pcell(kind, w=um(w), l=um(l), ng=ng)
        draw.place(pc, 0, 0, parent=self.cell)
        self.width = 0.68 + ng * l + (ng - 1) * 0.38
        self.strips = [0.15 + k * (0.38 + l) for k in range(ng + 1)]
        self.gates = [(0.34 + k * (0.38 + l), 0.34 + k * (0.38 + l) + l) for k in range(ng)]
        self.finger = finger
        # source on even strips, drain on odd ones
        self.pins = [(x, pins["s"] if k % 2 == 0 else pins["d"]) for k, x in enumerate(self.strips)]
        self.gate_net = pins["g"]
        c = self.cell
        top = finger
        # gate strip and contact left of the device
        draw.box("poly", GATE_X - 0.15, top + 0.13, self.gates[-1][1], top + 0.43, c)
        for x1, x2 in self.gates:
            draw.box("poly", x1, top, x2, top + 0.43, c)
        draw.box("cont", GATE_X - 0.08, top + 0.20, GATE_X + 0.08, top + 0.36, c)
        draw.box("m1", GATE_X - 0.16, top + 0.13, GATE_X + 0.16, top + 0.43, c)
        self.gate_y = top + 0.28
        self.pin_y = top - 0.19 if top >= 0.4 else top / 2
        if kind == "pmos":
            draw.box("psd", GATE_X - 0.4, -0.4, self.width + 0.2, top + 0.6, c)


class Core:
    def __init__(self):
        self.d = Drawing()

    # trim array

    def unit_cells(self):
        d = self.d
        pc = d.pcell("nmos", w=um(UNIT_W), l=um(UNIT_L), ng=1)
        cells = {}
        for kind in ("unit", "dummy"):
            c = d.layout.create_cell(f"trim_{kind}")
            for k in range(UNIT_STACK):
                x = k * UNIT_PITCH_X
                d.place(pc, x, 0, parent=c)
                d.box("poly", x + 0.34, UNIT_W, x + 0.34 + UNIT_L, UNIT_W + 0.48, c)
                for j in range(3):
                    cx = x + 0.34 + UNIT_L * (j + 1) / 4
                    d.box("cont", cx - 0.08, UNIT_W + 0.24, cx + 0.08, UNIT_W + 0.40, c)
            strips = [k * UNIT_PITCH_X + 0.15 for k in range(UNIT_STACK + 1)]
            tied = strips if kind == "dummy" else strips[-1:]
            for x in tied:
                d.box("m1", x - 0.08, -0.8, x + 0.08, 0.1, c)
            cells[kind] = c
        self.unit_length = UNIT_STACK * UNIT_PITCH_X + 0.30
        return cells

    def array(self, x0, y0):
        """unit array: columns of units, each with a channel of Metal2 tracks on its left"""
        d = self.d
        cells = self.unit_cells()
        nets = unit_map()
        self.map = nets
        pitch_x = CHANNEL_W + self.unit_length
        col_x = {c: x0 + CHANNEL_W + (c + 1) * pitch_x for c in range(-1, COLUMNS + 1)}
        left = col_x[-1] - 1.5
        right = col_x[COLUMNS] + self.unit_length + 1.5
        gy = UNIT_W + 0.21
        for r in range(-1, ROWS + 1):
            y = y0 + (r + 1) * ROW_PITCH
            d.place(d.pcell("ptap1", w="0.5u", l=um(right - left)), right, y - 1.0, rot=90)
            d.box("m1", left + 0.2, y - 0.9, right - 0.2, y - 0.6)
            dummy_row = r < 0 or r >= ROWS
            for c in range(-1, COLUMNS + 1):
                dummy = dummy_row or c < 0 or c >= COLUMNS
                d.place(cells["dummy" if dummy else "unit"], col_x[c], y)
                if not dummy:
                    net = nets[(c, r)]
                    tx = self.channel_x(col_x[c], net)
                    d.box("m1", tx - 0.15, y + 0.2, col_x[c] + 0.23, y + 0.8)
                    d.via("via1", tx, y + 0.5, None, None)
            # gate lines: the real units on nref, the dummies on avss
            if dummy_row:
                d.box("m1", left + 0.5, y + gy, right - 0.5, y + gy + 0.24)
                for x in (left + 0.5, right - 0.9):
                    d.box("m1", x, y - 0.9, x + 0.4, y + gy + 0.24)
            else:
                start = self.channel_x(col_x[0], "nref") - 0.15
                d.box("m1", start, y + gy, col_x[COLUMNS - 1] + self.unit_length - 0.3, y + gy + 0.24)
                for c in range(COLUMNS):
                    d.via("via1", self.channel_x(col_x[c], "nref"), y + gy + 0.12, None, None)
                d.box("m1", col_x[-1] + 0.3, y + gy, col_x[-1] + self.unit_length - 0.3, y + gy + 0.24)
                d.box("m1", left + 0.5, y - 0.9, left + 0.9, y + gy + 0.24)
                d.box("m1", left + 0.5, y + gy, col_x[-1] + 1.0, y + gy + 0.24)
                d.box("m1", col_x[COLUMNS] + 0.3, y + gy, right - 0.5, y + gy + 0.24)
                d.box("m1", right - 0.9, y - 0.9, right - 0.5, y + gy + 0.24)
        self.array_box = (left, y0 - 1.0, right, y0 + (ROWS + 1) * ROW_PITCH + UNIT_W + 0.8)
        self.col_x = col_x
        # Metal2 tracks from the lowest unit of their net in the column up into the channel;
        # nref takes every row, for the gate lines
        self.array_verticals = []
        for c in range(COLUMNS):
            for net in CHANNEL_NETS:
                rows = [0] if net == "nref" else [r for r in range(ROWS) if nets[(c, r)] == net]
                if rows:
                    bottom = y0 + (min(rows) + 1) * ROW_PITCH + 0.2
                    self.array_verticals.append((self.channel_x(col_x[c], net), net, bottom))
        self.array_keepout = [self.channel_x(col_x[c], net) for c in range(COLUMNS) for net in CHANNEL_NETS]
        self.join_levels(nets, y0)

    def join_levels(self, nets, y0):
        """joins the stack nodes of a group's units, level by level, so LVS merges each level

        Over the gate of the device above level k, each column has one Metal2 track per group and level;
        a Metal1 stub takes every unit's level-k node to its group's track, and a Metal3 bus over the
        bottom rows joins the group's tracks of the three columns.
        """
        d = self.d
        joined = [n for n, k in GROUPS if k > 1]
        buses = {}
        for c in range(COLUMNS):
            for j, net in enumerate(joined):
                rows = [r for r in range(ROWS) if nets[(c, r)] == net]
                if not rows:
                    continue
                for k in range(1, UNIT_STACK):
                    strip = self.col_x[c] + k * UNIT_PITCH_X + 0.15
                    tx = strip + JOIN_X + j * TRACK_PITCH
                    by = y0 + 0.3 + ((k - 1) * len(joined) + j) * TRACK_PITCH
                    for r in rows:
                        y = y0 + (r + 1) * ROW_PITCH + JOIN_Y
                        d.box("m1", strip - 0.08, y - 0.15, tx + 0.145, y + 0.15)  # covers its via1
                        d.via("via1", tx, y, None, None)
                    low = min(by, y0 + (min(rows) + 1) * ROW_PITCH + JOIN_Y)
                    top = max(by, y0 + (max(rows) + 1) * ROW_PITCH + JOIN_Y)
                    d.box("m2", tx - 0.1, low - 0.145, tx + 0.1, top + 0.145)
                    buses.setdefault((net, k), (by, []))[1].append(tx)
        # the tracks cover their vias; a group in one column needs no bus
        for (net, k), (by, xs) in buses.items():
            if len(xs) > 1:
                d.box("m3", min(xs) - 0.145, by - TRACK_W / 2, max(xs) + 0.145, by + TRACK_W / 2)
                for tx in xs:
                    d.via("via2", tx, by, None, None)

    def channel_x(self, col_left, net):
        return col_left - CHANNEL_W + 0.8 + CHANNEL_NETS.index(CHANNEL_PLACE.get(net, net)) * TRACK_PITCH

    # rows of devices, and the channel of each band

    def row(self, names, x0, keepout, extra=None, pushed=None):
        """places the named devices left to right, skipping the keep-out spans; returns the devices
        with their x and the slots. extra moves a device that a keep-out pushed further right, and
        pushed collects the names of those devices."""
        extra = extra or {}
        placed, slots = [], {}
        x = x0
        previous = None
        for name in names:
            if name == "|":
                x += CENTRE_GAP
                continue
            if name == "~":
                x += SPACER
                continue
            if name.startswith("@"):
                # beside a mirrored device the slot is the mirror image of one beside a plain one:
                # 1.1 um from the device's Activ, 2.4 um between the two devices
                slots[name[1:]] = x + (0.1 if previous in MIRRORED else 0.3)
                x += SLOT
                continue
            dev = self.devs[name]
            # a device drawn mirrored has its gate contact on its right, in the gap to the next one
            if previous in MIRRORED and name not in MIRRORED:
                x += -GATE_X + 0.6
            previous = name
            start = x
            for more in (0.0, extra.get(name, 0.0)):
                x += more
                while True:
                    lo, hi = x + GATE_X - 0.5, x + dev.width + 0.5 - (GATE_X if name in MIRRORED else 0.0)
                    hit = [k for k in keepout if lo < k[1] and hi > k[0]]
                    if not hit:
                        break
                    x = max(k[1] for k in hit) - GATE_X + 0.6
            if x > start and pushed is not None:
                pushed.append(name)
            placed.append((dev, x))
            x += dev.width + DEVICE_GAP
        return placed, slots

    def centred_row(self, key, names, x0, keepout, middle):
        """a row placed so that the middle of its CENTRED pair lies on middle"""
        a, b = CENTRED[key]
        extra = {}
        for _ in range(20):
            pushed = []
            placed, slots = self.row(names, x0, keepout, extra, pushed)
            at = {dev.name: x + dev.width / 2 for dev, x in placed}
            shift = middle - (at[a] + at[b]) / 2
            if abs(shift) < 0.005:
                break
            # a keep-out left of the pair pins the devices after it: move the last device it pushed
            order = [n for n in names if n in at]
            before = [n for n in pushed if order.index(n) <= order.index(a)]
            shift = round(shift / GRID) * GRID
            if before and extra.get(before[-1], 0.0) + shift >= 0.0:
                extra[before[-1]] = round((extra.get(before[-1], 0.0) + shift) / GRID) * GRID
            else:
                x0 = round((x0 + shift) / GRID) * GRID
        assert abs(shift) < 0.005, (key, shift)
        return placed, slots

    def transform(self, dev, x, y, flip):
        """a row device's placement; flipped devices (above their channel) face down, Activ from y up"""
        if dev.name in MIRRORED:
            return db.DCplxTrans(1, 180, False, x + dev.width, y + dev.finger) if flip else \
                db.DCplxTrans(1, 180, True, x + dev.width, y)
        return db.DCplxTrans(1, 0, True, x, y + dev.finger) if flip else db.DCplxTrans(1, 0, False, x, y)

    def pins(self, dev):
        return [(px, net, dev.pin_y) for px, net in dev.pins] + [(GATE_X, dev.gate_net, dev.gate_y)]

    def pin_x(self, rows):
        """x of every signal pin of the rows, by net"""
        ends = {}
        for placed, flip in rows:
            for dev, x in placed:
                t = self.transform(dev, x, 0.0, flip)
                for px, net, py in self.pins(dev):
                    if net not in RAILS:
                        ends.setdefault(net, []).append((t * db.DPoint(px, py)).x)
        return ends

    def draw(self):
        d = self.d
        table = devices()
        self.devs = {}
        for t in table:
            pins = dict(d=t["d"], g=t["g"], s=t["s"])
            if t["name"] in SPLIT:
                for half in "ab":
                    name = t["name"] + half
                    own = dict(pins, d=pins["s"], s=pins["d"]) if name in SWAPPED else pins
                    self.devs[name] = Device(d, name, t["kind"], t["w"] / 2, t["l"], 1, own)
            else:
                self.devs[t["name"]] = Device(d, t["name"], t["kind"], t["w"], t["l"], t["ng"], pins)
            if t["name"] == "M1":
                w, l = t["w"] / 2, t["l"]
        for name, piece in GATE_PIECE.items():
            self.devs[name].gate_net = piece
        # dummies of the input pair: dummy, M1, M2, M2, M1, dummy
        for side in ("L", "R"):
            self.devs["Mdum" + side] = Device(d, "Mdum" + side, "nmos", w, l, 1, dict(d="avss", g="avss", s="avss"))
        placed = set(TRIM_NMOS + TRIM_PMOS + SLICER_NMOS + SLICER_PMOS)
        missing = [n for n in self.devs if n not in placed]
        assert not missing, missing

        self.array(0.0, 0.0)
        array_keepout = [(x - 0.6, x + 0.6) for x in self.array_keepout]
        # the array's middle, between the tp track of column 0 and the tq track of column 2
        tp_x = [x for x, net, _ in self.array_verticals if net == "tp"]
        tq_x = [x for x, net, _ in self.array_verticals if net == "tq"]
        middle = (tp_x[0] + tq_x[0]) / 2
        x0 = self.array_box[0] + 4.0

        # band 2 first, for the slots; then band 1 and the PMOS of band 2 around the slots
        s_nmos, slots = self.centred_row("slicer_nmos", SLICER_NMOS, x0, [], middle)
        slot_keepout = [(x - 0.6, x + 0.6) for x in slots.values()]
        for x in slots.values():
            assert not any(lo < x < hi for lo, hi in array_keepout), x
        # the PMOS row keeps clear of the lines of itrim and tp (tq) up to the cascode's tp (tq) pin,
        # so that no PMOS pin line runs beside them; its left part starts further left, so that
        # XMjq stands left of that span
        cascode = self.pin_x([(s_nmos, True)])
        clear = [(slots["itrim_l"] - 0.6, max(cascode["tp"]) + 0.6), (min(cascode["tq"]) - 0.6, slots["itrim_r"] + 0.6)]
        s_pmos, _ = self.centred_row("slicer_pmos", SLICER_PMOS, x0 - PMOS_LEAD, slot_keepout + clear, middle)
        t_nmos, _ = self.centred_row("trim_nmos", TRIM_NMOS, x0, array_keepout + slot_keepout, middle)
        inverters = {dev.name: x for dev, x in t_nmos}
        t_pmos, _ = self.row(TRIM_PMOS, inverters["Min5"], array_keepout + slot_keepout)

        # pins by band: the array's tracks, the slots and the MIM's two stacks join band 1's channel
        ends1 = self.pin_x([(t_nmos, False), (t_pmos, True)])
        ends2 = self.pin_x([(s_pmos, False), (s_nmos, True)])
        for x, net, _ in self.array_verticals:
            ends1.setdefault(net, []).append(x)
        for net, x in slots.items():
            ends1[SLOT_NET.get(net, net)].append(x)
            ends2[net].append(x)
        row_end = max(x + dev.width for dev, x in t_nmos + t_pmos)
        cap_x = row_end + 2.0
        cx = cap_x + 6.0
        ends1["nref"].append(cx - 1.5)
        ends1["itrim"].append(cx - 4.0)
        spans1, spans2 = (self.spans(e) for e in (ends1, ends2))
        for net, like in SAME_SPAN.items():
            spans2[net] = (min(spans2[net][0], spans2[like][0]), max(spans2[net][1], spans2[like][1]))
        track1, n1 = self.tracks(spans1, BAND1_TRACKS, last=BAND1_LAST)
        track2, n2 = self.tracks(spans2, PAIR_TRACKS)

        # heights, from the array up
        f = lambda rows: max(dev.finger for dev, _ in rows)
        y_stripe1 = self.array_box[3] + 0.6
        y_n1 = y_stripe1 + 1.0
        y_ch1 = y_n1 + f(t_nmos) + 0.43 + 0.8
        p1_base = y_ch1 + n1 * TRACK_PITCH + 1.9
        y_ntap = p1_base + f(t_pmos) + 1.2
        p2_base = y_ntap + 1.0 + 1.2
        y_ch2 = p2_base + f(s_pmos) + 0.43 + 0.8
        n2_base = y_ch2 + n2 * TRACK_PITCH + 1.9
        y_stripe2 = n2_base + f(s_nmos) + 0.5
        self.track_y = [{net: y_ch1 + k * TRACK_PITCH for net, k in track1.items()},
                        {net: y_ch2 + (n2 - 1 - k) * TRACK_PITCH for net, k in track2.items()}]

        # ptap1 stripes under band 1 and over band 2, joined to the array's at both ends; one
        # ntap1 stripe between the PMOS rows, in their NWell
        left, right = self.array_box[0], self.array_box[2]
        for y in (y_stripe1, y_stripe2):
            d.place(d.pcell("ptap1", w="0.5u", l=um(right - left)), right, y, rot=90)
            d.box("m1", left + 0.2, y + 0.1, right - 0.2, y + 0.4)
        for x in (left + 0.5, right - 0.9):
            d.box("m1", x, self.array_box[1], x + 0.4, y_stripe2 + 0.4)
        self.avss_label = (left + 2.0, y_stripe1 + 0.25)
        nl, nr = left + 1.6, right - 1.6
        d.place(d.pcell("ntap1", w="1u", l=um(nr - nl)), nr, y_ntap, rot=90)
        d.box("m1", nl + 0.3, y_ntap + 0.25, nr - 0.3, y_ntap + 0.55)
        d.box("nwell", nl - 0.5, p1_base - 1.5, nr + 0.5, p2_base + f(s_pmos) + 1.5)
        self.avdd_label = (nl + 1.0, y_ntap + 0.4)

        for dev, x in t_nmos:
            self.place_device(dev, x, y_n1, False, y_stripe1 + 0.4, self.track_y[0])
        for dev, x in t_pmos:
            self.place_device(dev, x, p1_base, True, y_ntap + 0.25, self.track_y[0])
        for dev, x in s_pmos:
            self.place_device(dev, x, p2_base, False, y_ntap + 0.55, self.track_y[1])
        for dev, x in s_nmos:
            self.place_device(dev, x, n2_base, True, y_stripe2 + 0.1, self.track_y[1])
        for x, net, bottom in self.array_verticals:
            d.box("m2", x - 0.1, bottom, x + 0.1, self.track_y[0][net] + 0.15)
            d.via("via2", x, self.track_y[0][net], None, None)
        # band 1 to band 2: one Metal2 line a slot
        for net, x in slots.items():
            y1, y2 = self.track_y[0][SLOT_NET.get(net, net)], self.track_y[1][net]
            d.box("m2", x - 0.1, y1 - 0.145, x + 0.1, y2 + 0.145)
            for y in (y1, y2):
                d.via("via2", x, y, None, None)
        self.mim(cap_x)
        for band, spans in enumerate((spans1, spans2)):
            for net, (lo, hi) in spans.items():
                y = self.track_y[band][net]
                d.box("m3", lo, y - TRACK_W / 2, hi, y + TRACK_W / 2)
        self.ends = [ends1, ends2]
        self.spans_by_band = [spans1, spans2]
        self.labels()
        self.bbox = self.d.top.dbbox()

    def spans(self, ends):
        spans = {}
        for net, xs in ends.items():
            lo, hi = min(xs) - 0.2, max(xs) + 0.2
            spans[net] = (lo, max(hi, lo + 1.0))
        return spans

    def tracks(self, spans, fixed, margin=0.8, last=()):
        """track of every net, 0 beside the NMOS row

        The fixed tracks come first, each named net over its own span; every fixed track, named or
        empty, is kept free of other nets over the joined span of the named. Every other net then
        takes the lowest track that is free over its span, nets taken from the left. The nets in
        last take a track of their own each beyond all others, after one empty track.
        """
        used, index = {}, {}
        named = [n for entry in fixed for n in entry.split()]
        if named:
            joined = (min(spans[n][0] for n in named), max(spans[n][1] for n in named))
        for k, entry in enumerate(fixed):
            used[k] = [joined]
            for net in entry.split():
                index[net] = k
        for net in sorted((n for n in spans if n not in index and n not in last), key=lambda n: spans[n]):
            lo, hi = spans[net]
            j = 0
            while any(lo < h + margin and hi > l - margin for l, h in used.get(j, [])):
                j += 1
            used.setdefault(j, []).append((lo, hi))
            index[net] = j
        for net in last:
            index[net] = max(index.values()) + 2
        return index, max(index.values()) + 1

    def place_device(self, dev, x, y, flip, rail_y, tracks):
        """places a device, ties its rail pins and drops verticals from the others to its channel"""
        d = self.d
        t = self.transform(dev, x, y, flip)
        d.top.insert(db.DCellInstArray(dev.cell.cell_index(), t))
        for px, net, py in self.pins(dev):
            p = t * db.DPoint(px, py)
            if net in RAILS:
                # straight Metal1 to the stripe
                hw = 0.08 if px != GATE_X else 0.16
                edge = (t * db.DPoint(px, 0.1 if px != GATE_X else dev.finger + 0.43)).y
                d.box("m1", p.x - hw, edge, p.x + hw, rail_y)
                continue
            if px != GATE_X:
                d.box("m1", p.x - 0.115, p.y - 0.2, p.x + 0.115, p.y + 0.2)
            ty = tracks[net]
            if not flip:
                d.box("via1", p.x - 0.095, p.y - 0.095, p.x + 0.095, p.y + 0.095)
                d.box("m2", p.x - 0.1, min(p.y, ty) - 0.145, p.x + 0.1, max(p.y, ty) + 0.145)
                d.box("via2", p.x - 0.095, ty - 0.095, p.x + 0.095, ty + 0.095)
            else:
                d.box("via1", p.x - 0.095, p.y - 0.095, p.x + 0.095, p.y + 0.095)
                d.box("m2", p.x - 0.14, p.y - 0.26, p.x + 0.14, p.y + 0.26)
                d.box("via2", p.x - 0.095, p.y - 0.095, p.x + 0.095, p.y + 0.095)
                d.box("m3", p.x - 0.14, p.y - 0.26, p.x + 0.14, p.y + 0.26)
                d.box("via3", p.x - 0.095, p.y - 0.095, p.x + 0.095, p.y + 0.095)
                d.box("m4", p.x - 0.1, min(p.y, ty) - 0.145, p.x + 0.1, max(p.y, ty) + 0.145)
                d.box("via3", p.x - 0.095, ty - 0.095, p.x + 0.095, ty + 0.095)

    def mim(self, x0):
        """MIM right of band 1's rows: Metal5 bottom plate on nref, top plate on itrim"""
        d = self.d
        ny, iy = self.track_y[0]["nref"], self.track_y[0]["itrim"]
        cap = d.pcell("cmim", w=um(CAP_W), l=um(CAP_L))
        cx, cy = x0 + 6.0, ny - 3.0
        d.place(cap, cx, cy)
        # nref: a Metal5 tab off the bottom plate, down to its track
        d.box("m5", cx - 2.0, ny - 0.5, cx - 0.5, ny + 0.5)
        self.stack(cx - 1.5, ny)
        # itrim: a TopMetal1 tab off the top plate, to a Metal5 island, down to its track
        tab_y = cy + CAP_L - 3.0
        d.box("tm1", cx - 5.0, tab_y - 1.0, cx + 1.0, tab_y + 1.0)
        d.box("m5", cx - 5.0, min(iy - 0.3, tab_y - 0.5), cx - 3.0, max(iy + 0.3, tab_y + 0.8))
        d.box("topvia1", cx - 4.21, tab_y - 0.21, cx - 3.79, tab_y + 0.21)
        self.stack(cx - 4.0, iy)

    def stack(self, x, y):
        """Metal3 track up to Metal5"""
        d = self.d
        for layer in ("via3", "m4", "via4", "m5"):
            h = 0.095 if layer.startswith("via") else 0.2
            d.box(layer, x - h, y - h, x + h, y + h)

    def labels(self):
        d = self.d
        for net in PORTS:
            if net == "avss":
                x, y, layer = *self.avss_label, "m1pin"
            elif net == "avdd":
                x, y, layer = *self.avdd_label, "m1pin"
            else:
                band = 1 if net in self.track_y[1] else 0
                x, y, layer = self.spans_by_band[band][net][0] + 0.2, self.track_y[band][net], "m3pin"
            d.box(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            d.top.shapes(d.layers[layer]).insert(db.DText(net, db.DTrans(x, y)))


def build(path):
    core = Core()
    core.draw()
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    core.d.layout.write(path)
    return core


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/slicer_trim.gds"
    core = build(path)
    b = core.bbox
    print(f"slicer_trim: {b.width():.2f} x {b.height():.2f} um, {b.width() * b.height():.0f} um2, written to {path}")


if __name__ == "__main__":
    main()
