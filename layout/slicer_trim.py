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
Mg5   gtl   gpq   avss  nmos 0.5 0.13 1
Mg6   gtl   gpq   avdd  pmos 1   0.13 1
Mtd   itail itail avss  nmos 40  2    4
Mt    ct    itail avss  nmos 40  2    4
Mts   cs    doneb ct    nmos 4   0.13 1
M1    p     inp   cs    nmos 5   2    1
M2    q     inn   cs    nmos 5   2    1
Mrp   p     gpq   avdd  pmos 1   0.13 1
Mrq   q     gpq   avdd  pmos 1   0.13 1
Meq   p     gpq   q     pmos 1   0.13 1
Mlt   tl    gtl   avdd  pmos 2   0.13 1
Mlz   tl    gtl   avss  nmos 0.3 0.13 1
Mlp1  xp    xq    tl    pmos 1   0.13 1
Mlp2  xq    xp    tl    pmos 1   0.13 1
Mln1  xp    xq    avss  nmos 0.5 0.13 1
Mln2  xq    xp    avss  nmos 0.5 0.13 1
Mhp   xp    p     avss  nmos 0.5 0.13 1
Mhq   xq    q     avss  nmos 0.5 0.13 1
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

# row order beside the input pair, mirrored so that P and Q see the same wiring
NMOS_LEFT = ["Mcp", "Mhp"]
NMOS_RIGHT = ["Mhq", "Mcq"]
PMOS_MIRRORED = ["Mrp", "Mlp1", "Mjp", "Meqa", "Meqb", "Mjq", "Mlp2", "Mrq"]
# drawn mirrored, gate contact on the right, so that the P and Q sides are mirror images
MIRRORED = set(NMOS_RIGHT + ["M2b", "M1b", "MdumR", "Meqb", "Mjq", "Mlp2", "Mrq"])
# drawn as two parallel halves (a, b), and halves with source and drain swapped, so that P and Q
# have the same neighbours: inp, cs, p, inn, q, cs | cs, q, inn, p, cs, inp and gpq, q, p | q, p, gpq
SPLIT = ["M1", "M2", "Meq"]
SWAPPED = {"M2a", "M2b", "Meqb"}
# room between the P and Q group and the rest of its row
GROUP_ENDS, GROUP_GAP = {"Mcq", "Mrq"}, 4.0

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
        return col_left - CHANNEL_W + 0.8 + CHANNEL_NETS.index(net) * TRACK_PITCH

    # rows of devices and the channel between them

    def row(self, kind, names, x0, keepout):
        """places the named devices left to right, skipping the keep-out spans"""
        placed = []
        x = x0
        previous = None
        for name in names:
            dev = self.devs[name]
            # a device drawn mirrored has its gate contact on its right, in the gap to the next one
            if previous in MIRRORED and name not in MIRRORED:
                x += -GATE_X + 0.6
            previous = name
            while True:
                lo, hi = x + GATE_X - 0.5, x + dev.width + 0.5 - (GATE_X if name in MIRRORED else 0.0)
                hit = [k for k in keepout if lo < k[1] and hi > k[0]]
                if not hit:
                    break
                x = max(k[1] for k in hit) - GATE_X + 0.6
            placed.append((dev, x))
            x += dev.width + DEVICE_GAP
            if name in GROUP_ENDS:
                x += GROUP_GAP
        return placed, x

    def draw(self):
        d = self.d
        table = devices()
        # split the input pair into halves and add dummies for a common-centroid ABBA row
        pair = SPLIT
        self.devs = {}
        for t in table:
            pins = dict(d=t["d"], g=t["g"], s=t["s"])
            if t["name"] in pair:
                for half in "ab":
                    name = t["name"] + half
                    own = dict(pins, d=pins["s"], s=pins["d"]) if name in SWAPPED else pins
                    self.devs[name] = Device(d, name, t["kind"], t["w"] / 2, t["l"], 1, own)
            else:
                self.devs[t["name"]] = Device(d, t["name"], t["kind"], t["w"], t["l"], t["ng"], pins)
            if t["name"] == "M1":
                w, l = t["w"] / 2, t["l"]
        for side in ("L", "R"):
            self.devs["Mdum" + side] = Device(d, "Mdum" + side, "nmos", w, l, 1, dict(d="avss", g="avss", s="avss"))

        self.array(0.0, 0.0)
        keepout = [(x - 0.6, x + 0.6) for x in self.array_keepout]
        # P and Q side: the pair in the middle, the devices on P and Q mirrored about it
        nmos_names = NMOS_LEFT + ["MdumL", "M1a", "M2a", "M2b", "M1b", "MdumR"] + NMOS_RIGHT
        nmos_names += [t["name"] for t in table if t["kind"] == "nmos" and t["name"] not in pair + nmos_names]
        pmos_names = PMOS_MIRRORED + [t["name"] for t in table if t["kind"] == "pmos" and t["name"] not in pair + PMOS_MIRRORED]

        x_start = self.array_box[0] + 2.0
        y_stripe = self.array_box[3] + 0.6
        y_n = y_stripe + 1.0
        nrow, x_end_n = self.row("nmos", nmos_names, x_start, keepout)
        # pmos row centred on the pair
        centre = {dev.name: x + dev.width / 2 for dev, x in nrow}
        pair_centre = (centre["M2a"] + centre["M2b"]) / 2
        prow, _ = self.row("pmos", pmos_names, x_start, [])
        placed = {dev.name: x + dev.width / 2 for dev, x in prow}
        mirror_centre = (placed["Meqa"] + placed["Meqb"]) / 2
        prow, x_end_p = self.row("pmos", pmos_names, x_start + max(0.0, pair_centre - mirror_centre), [])
        x_end = max(x_end_n, x_end_p, self.array_box[2])
        stripe_l, stripe_r = self.array_box[0], x_end + 1.0
        d.place(d.pcell("ptap1", w="0.5u", l=um(stripe_r - stripe_l)), stripe_r, y_stripe, rot=90)
        d.box("m1", stripe_l + 0.2, y_stripe + 0.1, stripe_r - 0.2, y_stripe + 0.4)
        self.avss_label = (stripe_l + 1.0, y_stripe + 0.25)
        # array ptap stripes joined at both ends
        for x in (self.array_box[0] + 0.5, self.array_box[2] - 0.9):
            d.box("m1", x, self.array_box[1], x + 0.4, y_stripe + 0.4)

        n_top = max(dev.finger + 0.43 for dev, _ in nrow) + y_n
        y_ch = n_top + 0.8
        nets = self.channel_nets(nrow, prow)
        # an empty track either side of P and Q
        self.track_y = {net: y_ch + k * TRACK_PITCH for k, net in enumerate(nets) if net}
        y_p = y_ch + len(nets) * TRACK_PITCH + 1.0
        p_base = y_p + 0.9
        p_far = p_base + max(dev.finger for dev, _ in prow)
        y_ntap = p_far + 1.2
        d.place(d.pcell("ntap1", w="1u", l=um(stripe_r - stripe_l)), stripe_r, y_ntap, rot=90)
        d.box("m1", stripe_l + 0.3, y_ntap + 0.25, stripe_r - 0.3, y_ntap + 0.55)
        d.box("nwell", stripe_l - 0.5, p_base - 1.5, stripe_r + 0.5, y_ntap + 1.5)
        self.avdd_label = (stripe_l + 1.0, y_ntap + 0.4)

        ends = {}
        for dev, x in nrow:
            self.place_device(dev, x, y_n, False, y_stripe + 0.4, ends)
        for dev, x in prow:
            self.place_device(dev, x, p_base, True, y_ntap + 0.25, ends)
        for x, net, bottom in self.array_verticals:
            ends.setdefault(net, []).append((x, "m2"))
            d.box("m2", x - 0.1, bottom, x + 0.1, self.track_y[net] + 0.15)
            d.via("via2", x, self.track_y[net], None, None)
        self.ends = ends
        # the MIM uses Metal5 and up only, so it sits over the channel's free end
        self.mim(max(x_end_n, x_end_p) + 4.0 if max(x_end_n, x_end_p) + CAP_W + 12.0 > x_end else x_end - CAP_W - 7.0, y_ch)
        spans = {net: (min(x for x, _ in pins) - 0.2, max(x for x, _ in pins) + 0.2) for net, pins in ends.items()}
        # P and Q: neighbouring tracks of one length
        pq = (min(spans["p"][0], spans["q"][0]), max(spans["p"][1], spans["q"][1]))
        spans["p"] = spans["q"] = pq
        # the bias lines beside them run at least as far
        for net in ("itail", "itrim"):
            spans[net] = (min(spans[net][0], pq[0]), max(spans[net][1], pq[1]))
        for net, (lo, hi) in spans.items():
            if hi - lo < 1.0:
                hi = lo + 1.0
            y = self.track_y[net]
            d.box("m3", lo, y - TRACK_W / 2, hi, y + TRACK_W / 2)
        self.labels()
        self.bbox = self.d.top.dbbox()

    def channel_nets(self, nrow, prow):
        nets = []
        for dev, _ in nrow + prow:
            for net in [dev.gate_net] + [n for _, n in dev.pins]:
                if net not in RAILS and net not in nets:
                    nets.append(net)
        for net in CHANNEL_NETS:
            if net not in nets:
                nets.append(net)
        # P and Q side by side between empty tracks and two quiet bias lines, the clock far away
        for net in ("p", "q", "itail", "itrim", "nref", "clk"):
            nets.remove(net)
        mid = len(nets) // 2
        return ["clk"] + nets[:mid] + ["itail", None, "p", "q", None, "itrim"] + nets[mid:] + ["nref"]

    def place_device(self, dev, x, y, flip, rail_y, ends):
        """places a device, ties its rail pins and drops verticals from the others to the channel"""
        d = self.d
        # a pmos is mirrored, so its channel side faces down and its Activ starts at y
        if dev.name in MIRRORED:
            t = db.DCplxTrans(1, 180, False, x + dev.width, y + dev.finger) if flip else \
                db.DCplxTrans(1, 180, True, x + dev.width, y)
        else:
            t = db.DCplxTrans(1, 0, True, x, y + dev.finger) if flip else db.DCplxTrans(1, 0, False, x, y)
        d.top.insert(db.DCellInstArray(dev.cell.cell_index(), t))
        pins = [(px, net, dev.pin_y) for px, net in dev.pins] + [(GATE_X, dev.gate_net, dev.gate_y)]
        for px, net, py in pins:
            p = t * db.DPoint(px, py)
            if net in RAILS:
                # straight Metal1 to the stripe
                hw = 0.08 if px != GATE_X else 0.16
                edge = (t * db.DPoint(px, 0.1 if px != GATE_X else dev.finger + 0.43)).y
                d.box("m1", p.x - hw, edge, p.x + hw, rail_y)
                continue
            if px != GATE_X:
                d.box("m1", p.x - 0.115, p.y - 0.2, p.x + 0.115, p.y + 0.2)
            ty = self.track_y[net]
            if not flip:
                d.box("via1", p.x - 0.095, p.y - 0.095, p.x + 0.095, p.y + 0.095)
                d.box("m2", p.x - 0.1, p.y - 0.145, p.x + 0.1, ty + 0.145)
                d.box("via2", p.x - 0.095, ty - 0.095, p.x + 0.095, ty + 0.095)
                ends.setdefault(net, []).append((p.x, "m2"))
            else:
                d.box("via1", p.x - 0.095, p.y - 0.095, p.x + 0.095, p.y + 0.095)
                d.box("m2", p.x - 0.14, p.y - 0.26, p.x + 0.14, p.y + 0.26)
                d.box("via2", p.x - 0.095, p.y - 0.095, p.x + 0.095, p.y + 0.095)
                d.box("m3", p.x - 0.14, p.y - 0.26, p.x + 0.14, p.y + 0.26)
                d.box("via3", p.x - 0.095, p.y - 0.095, p.x + 0.095, p.y + 0.095)
                d.box("m4", p.x - 0.1, ty - 0.145, p.x + 0.1, p.y + 0.145)
                d.box("via3", p.x - 0.095, ty - 0.095, p.x + 0.095, ty + 0.095)
                ends.setdefault(net, []).append((p.x, "m4"))

    def mim(self, x0, y_ch):
        """MIM right of the rows: Metal5 bottom plate on nref, top plate on itrim"""
        d = self.d
        ny, iy = self.track_y["nref"], self.track_y["itrim"]
        cap = d.pcell("cmim", w=um(CAP_W), l=um(CAP_L))
        cx, cy = x0 + 6.0, ny - 3.0
        d.place(cap, cx, cy)
        # nref: a Metal5 tab off the bottom plate, down to its track
        d.box("m5", cx - 2.0, ny - 0.5, cx - 0.5, ny + 0.5)
        self.stack(cx - 1.5, ny)
        self.ends["nref"].append((cx - 1.5, "m3"))
        # itrim: a TopMetal1 tab off the top plate, to a Metal5 island, down to its track
        tab_y = cy + CAP_L - 3.0
        d.box("tm1", cx - 5.0, tab_y - 1.0, cx + 1.0, tab_y + 1.0)
        d.box("m5", cx - 5.0, iy - 0.3, cx - 3.0, tab_y + 0.8)
        d.box("topvia1", cx - 4.21, tab_y - 0.21, cx - 3.79, tab_y + 0.21)
        self.stack(cx - 4.0, iy)
        self.ends["itrim"].append((cx - 4.0, "m3"))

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
                xs = [px for px, _ in self.ends[net]]
                x, y, layer = min(xs), self.track_y[net], "m3pin"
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
