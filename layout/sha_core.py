#!/usr/bin/env python3
# ---------------------------------------------------------------
# sha_core.py  layout of the op-amp, CMFB and sampler core
# ---------------------------------------------------------------
import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# ---------------------------------------------------------------- device sizes
# PCell, gate length, finger width and fingers of design/*.spice
TAIL   = ("pmosHV", 1.0,  9.0, 56)
PAIR   = ("pmosHV", 0.4, 10.0, 78)
PSRC   = ("pmosHV", 1.0, 10.0, 28)
PCAS   = ("pmosHV", 0.5, 10.0, 28)
NCAS   = ("nmosHV", 1.5, 30.0, 28)
SINK   = ("nmosHV", 1.0,  6.0, 14)
S1N    = ("nmosHV", 0.45, 5.0,  8)
S1P    = ("pmosHV", 0.4,  5.0, 18)
S2N    = ("nmosHV", 0.45, 5.0, 10)
S2P    = ("pmosHV", 0.4,  5.0,  6)
S3N    = ("nmosHV", 0.45, 5.0,  4)
S4N    = ("nmosHV", 0.45, 5.0, 10)
S4P    = ("pmosHV", 0.4,  5.0, 22)
S5N    = ("nmosHV", 0.45, 5.0,  6)
S5P    = ("pmosHV", 0.4,  5.0, 12)

# cap_cmim sides, the sampler units UNIT wide and UNIT_L long
UNIT    = 15.76
UNIT_L  = 21.0
LOAD    = 25.0
SENSE   = 16.28
REFRESH = 11.5

# The array keeps its top edge under S2 and grows downwards, so the rows
# below it move down by LOWER.
PX, PY    = UNIT + 4.9, UNIT_L + 1.9        # array pitch, a bottom-plate channel between columns
TOP_ARRAY = 52.03                           # top edge of the dummy ring
Y_ARRAY   = TOP_ARRAY - 2.5 * PY - UNIT_L / 2
LOWER     = Y_ARRAY - 2.5 * PY - UNIT_L / 2 + TOP_ARRAY

# Input pair units, two fingers each about a shared drain: A is xinp, B is
# xinn, d a dummy tied to tail. Rows 0 and 2 mirror each other and row 1
# balances them, so both halves have their centroid on the middle unit.
PAIR_ROWS = ["dABBAABBAABBAABBAABBAABBAABBd",
             "ddAABAABABBABBdABABABBAABAAdd",
             "dBBAABBAABBAABBAABBAABBAABBAd"]

# Sampler array, four rows by eight columns inside a ring of dummies. Columns
# marked p hold Cs_p and Cf_p (top plate sumn), n hold Cs_n and Cf_n (sump);
# s and f give each row's capacitor from the bottom up. Column c mirrors
# column 7 - c with p and n exchanged.
ARRAY_SIDES = "pnnpnppn"
ARRAY_ROWS  = ["sffs", "sffs", "fssf", "fssf", "fssf", "fssf", "sffs", "sffs"]

# ---------------------------------------------------------------- floor plan
# y of each row's active (x = 0 is the axis, p side on the left)
Y_SWN   = -92.0 + LOWER                     # sampler switches, nmos
Y_SWP   = -80.0 + LOWER                     # sampler switches, pmos
Y_JOG   = -67.0 + LOWER                     # jogs from the bottom-plate buses
Y_LANE  =  65.45                            # S2 clock lines, under the capacitors
Y_S2N   =  70.0                             # S2, nmos
Y_S2P   =  80.0                             # S2, pmos
Y_CP    =  98.4                             # cmfb switches, pmos
Y_CN    = 104.6                             # cmfb switches, nmos
Y_PAIR  = 115.0                             # input pair, three rows 16 um apart
Y_CAS   = 130.0                             # nmos cascodes
Y_SINK  = 133.0                             # folded sinks
Y_TOP   = 170.0                             # pmos loads and tail
X_AVSS  = 4.5 * PX + UNIT / 2 + 1.45        # avss spines, under the array's outer tabs
X_SPINE = 106.5                             # first edge spine, then 1.6 um apart outwards
X_CMFB  = 96.0                              # outer end of the cmfb switch rows
EDGE    = ["p2eb", "p2e", "p2b", "p2", "p1b", "p1", "avdd", "vcm", "o"]   # avdd keeps vcm off the clocks
BUSES   = {"vbp": 190.0, "vbpc": 192.5, "vbn": 195.0, "vbnc": 197.5, "avdd": 201.0}

# Left of the axis is the p side, right the n side.
SIDE = {-1: dict(fold="foldp", out="aoutp", src="srcp", sum="sumn", o="outp", cs="csp", cf="cfp",
                 inp="inp", ro="rop", rg="rgp"),
        +1: dict(fold="foldn", out="aoutn", src="srcn", sum="sump", o="outn", cs="csn", cf="cfn",
                 inp="inn", ro="ron", rg="rgn")}

# ---------------------------------------------------------------- drawing
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sha_core")

LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
         "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
         "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
         "nwell": (31, 0), "tgo": (44, 0), "mim": (36, 0)}
METAL = {"poly": "GatPoly", "m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4",
         "m5": "Metal5", "tm1": "TopMetal1", "tm2": "TopMetal2"}
WIRES = {"m2": [], "m3": [], "m4": []}
CROSSINGS = {"m3": [], "m4": []}
cells = {}


def snap(value):
    return round(value / 0.005) * 0.005


def pcell(name, **params):
    # One instance of the kit's library per variant, made once and reused.
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


def put(cell, x, y, rotation=0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, snap(x), snap(y))))


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYER[layer])).insert(box)
    return box


def via(bottom, upper, x, y, columns=1, rows=2, top_columns=1, top_rows=1):
    put(pcell("via_stack", b_layer=METAL[bottom], t_layer=METAL[upper], vn_columns=columns, vn_rows=rows,
              vt1_columns=top_columns, vt1_rows=top_rows, vt2_columns=top_columns, vt2_rows=top_rows), x, y)


def wire(layer, net, x1, y1, x2, y2):
    """A routed wire: it takes vias to every wire of its own net that it crosses one layer up or down."""
    box = rect(layer, x1, y1, x2, y2)
    WIRES[layer].append((net, box))
    for lower, upper in (("m2", "m3"), ("m3", "m4")):
        if layer not in (lower, upper):
            continue
        for other, wire_box in WIRES[upper if layer == lower else lower]:
            cross = wire_box & box
            if other != net or cross.empty() or cross.width() <= 0 or cross.height() <= 0:
                continue
            # Overlapping via arrays merge into off-size cuts, so a place is joined once.
            if any(cross.overlaps(done) for done in CROSSINGS[upper]):
                continue
            CROSSINGS[upper].append(cross)
            columns = max(1, min(4, int((cross.width() - 0.1) / 0.41)))
            rows = max(1, min(4, int((cross.height() - 0.1) / 0.41)))
            via(lower, upper, cross.center().x, cross.center().y, columns, rows)
    return box


def label(layer, net, x, y):
    number = {"m2": 10, "m3": 30, "m4": 50, "tm1": 126, "tm2": 134}[layer]
    top.shapes(layout.layer(number, 25)).insert(db.DText(net, db.DTrans(snap(x), snap(y))))


# nmosHV and pmosHV put S/D strip i at 0.15 + i (l + 0.38) and gate i at 0.34 + i (l + 0.38).
def width(device):
    return device[3] * (device[1] + 0.38) + 0.3


def placed(side, inner, device):
    """x of a device's left end when its end nearer the axis lies inner from it."""
    return -inner - width(device) if side < 0 else inner


def edge_spine(net):
    return X_SPINE + 1.6 * EDGE.index(net)


def two_tracks(lower, upper):
    return {lower: (1.25, 1.6), upper: (3.75, 1.6)}


def fingers(device, x, y, strips, gates, tracks, gate_tracks, side=1):
    """One multi-finger PCell. strips and gates name the net of every S/D strip and gate;
    tracks put M2 over the active, gate_tracks put M2 beyond the gate ends on side."""
    kind, length, finger, count = device
    assert len(gates) == count and len(strips) == count + 1
    pitch = length + 0.38
    put(pcell(kind, w=f"{round(finger * count, 3)}u", l=f"{length}u", ng=str(count)), x, y)
    centres = [x + 0.15 + i * pitch for i in range(count + 1)]
    left, right = centres[0] - 0.4, centres[-1] + 0.4
    for net, (middle, height) in tracks.items():
        wire("m2", net, left, y + middle - height / 2, right, y + middle + height / 2)
        rows = max(1, int((height - 0.1) / 0.41))
        for centre, strip in zip(centres, strips):
            if strip == net:
                via("m1", "m2", centre, y + middle, 1, rows)
    for net, offset in gate_tracks.items():
        wire("m2", net, left, y + offset - 0.4, right, y + offset + 0.4)

    # gate groups
    edge = y + finger + 0.18 if side > 0 else y - 0.18
    first = 0
    while first < count:
        last = first
        while last + 1 < count and gates[last + 1] == gates[first]:
            last += 1
        poly_left = x + 0.34 + first * pitch
        poly_right = x + 0.34 + last * pitch + length
        rect("poly", poly_left, edge, poly_right, edge + 0.30 * side)
        if last == first:
            contact_x = (poly_left + poly_right) / 2
        else:
            contact_x = centres[(first + last + 1) // 2]
        contact_y = edge + 0.15 * side
        rect("cont", contact_x - 0.08, contact_y - 0.08, contact_x + 0.08, contact_y + 0.08)
        rect("m1", contact_x - 0.13, contact_y - 0.08, contact_x + 0.13, contact_y + 0.08)
        net = gates[first]
        if net in gate_tracks:
            rect("m1", contact_x - 0.13, contact_y, contact_x + 0.13, y + gate_tracks[net])
            via("m1", "m2", contact_x, y + gate_tracks[net], 1, 2)
        else:
            # dummy, gate to the strip between its fingers
            middle = (first + last + 1) // 2
            assert strips[middle] == net and (last - first) % 2 == 1
            end = y + finger - 0.1 if side > 0 else y + 0.1
            rect("m1", contact_x - 0.08, end, contact_x + 0.08, contact_y)
        first = last + 1
    return left, right


def alternate(count, source, drain):
    return [source if i % 2 == 0 else drain for i in range(count + 1)]


def single(kind, length, finger, left, gate, right, x, y, near, far, flip=False):
    """A one-finger switch: the gate and any strip with a track in near reach near, on the side of
    the active given by flip, and the other strips reach far on the other side. The gate is
    contacted beyond the right end of the active, clear of both strips."""
    put(pcell(kind, w=f"{finger}u", l=f"{length}u", ng="1"), x, y)
    pitch = length + 0.38
    way, edge, other = (-1, y, y + finger) if not flip else (1, y + finger, y)
    for strip, net in ((x + 0.15, left), (x + 0.15 + pitch, right)):
        start, reach = (edge, near[net]) if net in near else (other, far[net])
        rect("m1", strip - 0.08, start + (0.1 if start == y else -0.1), strip + 0.08, reach)
        via("m1", "m2", strip, reach, 1, 2)
    contact = x + pitch + 0.7
    bar = edge + way * 0.18
    rect("poly", x + 0.34, bar, contact + 0.15, bar + way * 0.30)
    rect("cont", contact - 0.08, bar + way * 0.07, contact + 0.08, bar + way * 0.23)
    rect("m1", contact - 0.13, bar + way * 0.07, contact + 0.13, near[gate])
    via("m1", "m2", contact, near[gate], 1, 2)


def tap(kind, net, x1, y1, x2, y2):
    """An ntap1 or ptap1 strip 1 um wide, with an M2 wire of its net over it."""
    length = max(x2 - x1, y2 - y1)
    cell = pcell(kind, w="1u", l=f"{round(length, 3)}u")
    count = max(1, int((length - 0.6) / 2.0))
    step = (length - 0.6) / count
    if x2 - x1 > y2 - y1:
        put(cell, x1 + length, y1, 1)
        wire("m2", net, x1, y1 + 0.1, x2, y2 - 0.1)
        for i in range(count + 1):
            via("m1", "m2", x1 + 0.3 + i * step, (y1 + y2) / 2, 2, 1)
    else:
        put(cell, x1, y1)
        wire("m2", net, x1 + 0.1, y1, x2 - 0.1, y2)
        for i in range(count + 1):
            via("m1", "m2", (x1 + x2) / 2, y1 + 0.3 + i * step, 1, 2)


# ================================================================ op-amp
# ---------------------------------------------------------------- pmos loads and tail
gap = 3.0
row = 2 * width(PSRC) + 2 * width(PCAS) + width(TAIL) + 4 * gap
for s in (-1, 1):
    n = SIDE[s]
    x_src = placed(s, row / 2 - width(PSRC), PSRC)
    x_cas = placed(s, width(TAIL) / 2 + gap, PCAS)
    fingers(PSRC, x_src, Y_TOP, alternate(PSRC[3], "avdd", n["src"]), ["vbp"] * PSRC[3],
            {"avdd": (1.4, 2.0), n["src"]: (4.6, 2.4)}, {"vbp": 11.3})
    fingers(PCAS, x_cas, Y_TOP, alternate(PCAS[3], n["src"], n["out"]), ["vbpc"] * PCAS[3],
            {n["src"]: (4.6, 2.4), n["out"]: (7.8, 2.4)}, {"vbpc": 12.5})
    near, far = sorted((x_src + (width(PSRC) if s < 0 else 0), x_cas + (0 if s < 0 else width(PCAS))))
    wire("m2", n["src"], near - 0.5, Y_TOP + 3.4, far + 0.5, Y_TOP + 5.8)
fingers(TAIL, -width(TAIL) / 2, Y_TOP, alternate(TAIL[3], "avdd", "tail"), ["vbp"] * TAIL[3],
        {"avdd": (1.4, 2.0), "tail": (7.8, 2.4)}, {"vbp": 11.3})
end = row / 2 + 1.2
wire("m2", "avdd", -end, Y_TOP + 0.4, end, Y_TOP + 2.4)
wire("m2", "vbp", -end, Y_TOP + 10.9, end, Y_TOP + 11.7)
wire("m2", "vbpc", -end, Y_TOP + 12.1, end, Y_TOP + 12.9)
tap("ntap1", "avdd", -end, Y_TOP + 13.6, end, Y_TOP + 14.6)
tap("ntap1", "avdd", -end, Y_TOP - 2.2, end, Y_TOP - 1.2)
rect("nwell", -end - 1.2, Y_TOP - 3.4, end + 1.2, Y_TOP + 15.8)

# ---------------------------------------------------------------- nmos cascodes and sinks
for s in (-1, 1):
    n = SIDE[s]
    x_cas = placed(s, 55.0, NCAS)
    x_sink = placed(s, 32.0, SINK)
    fingers(NCAS, x_cas, Y_CAS, alternate(NCAS[3], n["fold"], n["out"]), ["vbnc"] * NCAS[3],
            {n["fold"]: (7.5, 6.0), n["out"]: (22.5, 6.0)}, {"vbnc": 31.3})
    tap("ptap1", "avss", x_cas - 0.5, Y_CAS - 2.2, x_cas + width(NCAS) + 0.5, Y_CAS - 1.2)
    tap("ptap1", "avss", x_cas - 0.5, Y_CAS + 32.4, x_cas + width(NCAS) + 0.5, Y_CAS + 33.4)
    fingers(SINK, x_sink, Y_SINK, alternate(SINK[3], "avss", n["fold"]), ["cmfb"] * SINK[3],
            {"avss": (1.5, 2.0), n["fold"]: (4.5, 2.0)}, {"cmfb": -1.3}, side=-1)
    fingers(SINK, x_sink, Y_SINK + 9.0, alternate(SINK[3], "avss", n["fold"]), ["vbn"] * SINK[3],
            {"avss": (1.5, 2.0), n["fold"]: (4.5, 2.0)}, {"vbn": 7.3})
    tap("ptap1", "avss", x_sink - 0.5, Y_SINK + 7.0, x_sink + width(SINK) + 0.5, Y_SINK + 8.0)

# ---------------------------------------------------------------- input pair
units = {"A": ("sump", "foldn"), "B": ("sumn", "foldp"), "d": ("tail", "tail")}
assert len(set(map(len, PAIR_ROWS))) == 1
assert sum(r.count("A") for r in PAIR_ROWS) * 2 == PAIR[3] == sum(r.count("B") for r in PAIR_ROWS) * 2
pair = PAIR[:3] + (2 * len(PAIR_ROWS[0]),)
for index, pattern in enumerate(PAIR_ROWS):
    y = Y_PAIR + 16.0 * index
    strips, gates = ["tail"], []
    for unit in pattern:
        gate, drain = units[unit]
        gates += [gate, gate]
        strips += [drain, "tail"]
    left, right = fingers(pair, -width(pair) / 2, y, strips, gates,
                          {"tail": (1.4, 2.0), "foldn": (4.6, 2.4), "foldp": (7.8, 2.4)},
                          {"sump": 11.3, "sumn": 12.5})
    tap("ntap1", "tail", left, y + 13.7, right, y + 14.7)
rect("nwell", left - 1.5, Y_PAIR - 1.5, right + 1.5, Y_PAIR + 32.0 + 15.7)

# ---------------------------------------------------------------- op-amp wiring
for s in (-1, 1):
    n = SIDE[s]
    wire("m3", "tail", s * 22.9, Y_PAIR - 0.5, s * 21.9, Y_TOP + 9.0)
    wire("m3", n["fold"], s * 21.3, Y_PAIR, s * 20.3, Y_PAIR + 42.0)
    wire("m3", n["fold"], s * 95.6, Y_CAS, s * 94.4, Y_CAS + 8.0)
    wire("m3", n["fold"], s * 34.6, Y_SINK + 3.0, s * 33.4, Y_SINK + 15.0)
    wire("m4", n["fold"], s * 96.0, Y_CAS + 6.5, s * 20.3, Y_CAS + 8.0)
    wire("m3", "avss", s * 47.6, Y_SINK, s * 46.4, Y_SINK + 12.0)
    wire("m3", n["out"], s * 56.6, 85.5, s * 55.4, Y_TOP + 9.0)
    wire("m3", "vbn", s * 45.6, Y_SINK + 15.9, s * 44.4, BUSES["vbn"] + 0.8)
    wire("m3", "vbnc", s * 88.6, Y_CAS + 30.9, s * 87.4, BUSES["vbnc"] + 0.8)
    wire("m3", "avdd", s * 95.0, Y_TOP - 2.2, s * 94.0, BUSES["avdd"] + 1.5)
    wire("m2", "avss", s * (X_AVSS + 0.6), Y_CAS - 2.1, s * 97.0, Y_CAS - 1.3)
    wire("m2", "avss", s * (X_AVSS + 0.6), Y_CAS + 32.5, s * 97.0, Y_CAS + 33.3)
    wire("m4", "avss", s * (X_AVSS + 0.6), Y_SINK + 9.0, s * 46.4, Y_SINK + 11.0)
wire("m3", "vbp", -2.0, Y_TOP + 10.9, -1.0, BUSES["vbp"] + 0.8)
wire("m3", "vbpc", 1.0, Y_TOP + 12.1, 2.0, BUSES["vbpc"] + 0.8)
for net, y in BUSES.items():
    half = 1.5 if net == "avdd" else 0.8
    wire("m4", net, -102.0, y - half, 102.0, y + half)

# ================================================================ sampler array
# Each unit reaches its bottom-plate line through a tab on one side, Cs to the
# left of a p column and Cf to the right (mirrored on the n side), so that the
# Cs and Cf lines pass the top plates at the same distance.
cmim = pcell("cmim", w=f"{UNIT}u", l=f"{UNIT_L}u")
for column in range(-1, 9):
    x = (column - 3.5) * PX
    outward = -1 if column <= 3 else 1
    for level in range(-1, 5):
        y = Y_ARRAY + (level - 1.5) * PY
        put(cmim, x - UNIT / 2, y - UNIT_L / 2)
        if column in (-1, 8) or level in (-1, 4):
            # dummy, top plate tied to the bottom plate over its tab
            edge = x + outward * (UNIT / 2 + 0.6)
            rect("m5", edge, y - 1.5, edge + outward * 1.7, y + 1.5)
            rect("tm1", x + outward * (UNIT / 2 - 1.2), y - 1.05, edge + outward * 0.85, y + 1.05)
            via("m5", "tm1", edge + outward * 0.85, y, 1, 1, 2, 2)
            continue
        p_side = ARRAY_SIDES[column] == "p"
        side = (-1 if p_side else 1) * (1 if ARRAY_ROWS[column][level] == "s" else -1)
        edge = x + side * (UNIT / 2 + 0.6)
        rect("m5", edge, y - 1.5, edge + side * 1.7, y + 1.5)
        via("m4", "m5", edge + side * 1.1, y, 2, 5)
        via("tm1", "tm2", x, y, 1, 1, 2, 2)

# ---------------------------------------------------------------- dummy ring on avss
ring = 4.5 * PX + UNIT / 2 + 0.6
Y_RING = Y_ARRAY - 2.5 * PY
for level in (-1, 4):
    rect("m5", -ring - 1.7, Y_ARRAY + (level - 1.5) * PY - 1.5, ring + 1.7, Y_ARRAY + (level - 1.5) * PY + 1.5)
for column in (-1, 8):
    x = (column - 3.5) * PX
    rect("m5", x - 1.5, Y_RING, x + 1.5, Y_ARRAY + 2.5 * PY)
for s in (-1, 1):
    wire("m3", "avss", s * (X_AVSS + 0.6), Y_RING - 1.0, s * (X_AVSS - 0.6), Y_CAS + 33.4)
    for level in range(-1, 5):
        via("m3", "m5", s * X_AVSS, Y_ARRAY + (level - 1.5) * PY, 2, 2)

# ---------------------------------------------------------------- top plates
# A TopMetal2 strap joins each column. The n columns end on a TopMetal1 bus
# (sump) under the p columns' TopMetal2 bus (sumn), so neither crosses the other.
Y_SUMP = TOP_ARRAY + 2.8
Y_SUMN = Y_SUMP + 5.7
for column in range(8):
    x = (column - 3.5) * PX
    end = Y_SUMN + 3.0 if ARRAY_SIDES[column] == "p" else Y_SUMP + 3.0
    rect("tm2", x - 3.0, Y_ARRAY - 1.5 * PY - 3.0, x + 3.0, end)
    if ARRAY_SIDES[column] == "n":
        via("tm1", "tm2", x, Y_SUMP + 1.5, 1, 1, 2, 2)
first, last = ((ARRAY_SIDES.index(c), ARRAY_SIDES.rindex(c)) for c in "np")
rect("tm1", (first[0] - 3.5) * PX - 3.0, Y_SUMP, (first[1] - 3.5) * PX + 3.0, Y_SUMP + 3.0)
rect("tm2", (last[0] - 3.5) * PX - 3.0, Y_SUMN, (last[1] - 3.5) * PX + 3.0, Y_SUMN + 3.0)
rect("tm2", -5.5, Y_SUMN, -2.5, Y_PAIR - 4.0)
rect("tm1", 2.5, Y_SUMP, 5.5, Y_PAIR - 4.0)
via("m3", "tm2", -4.0, Y_PAIR - 5.0, 2, 2, 2, 2)
via("m3", "tm1", 4.0, Y_PAIR - 5.0, 2, 2, 2, 2)
for s in (-1, 1):
    wire("m3", SIDE[s]["sum"], s * 4.6, Y_PAIR - 6.0, s * 3.4, Y_PAIR + 45.0)

# ---------------------------------------------------------------- bottom plates
Y_PLATES = Y_ARRAY - 2.5 * PY - UNIT_L / 2 - 3.5
PLATE_BUS = {"csp": 0, "csn": 1, "cfp": 2, "cfn": 3}
plates = {net: Y_PLATES - 2.5 * index for net, index in PLATE_BUS.items()}
for net, y in plates.items():
    wire("m3", net, -4.0 * PX - 2.0, y - 0.8, 4.0 * PX + 2.0, y + 0.8)
for column in range(8):
    x = (column - 3.5) * PX
    p_side = ARRAY_SIDES[column] == "p"
    n = SIDE[-1 if p_side else 1]
    for net, side in ((n["cs"], -1 if p_side else 1), (n["cf"], 1 if p_side else -1)):
        edge = x + side * (UNIT / 2 + 0.6)
        wire("m4", net, edge + side * 0.6, plates[net] - 0.8, edge + side * 1.6, Y_ARRAY + 1.5 * PY + 1.5)

# ================================================================ sampler switches
for net in EDGE:
    for s in (-1, 1):
        wire("m3", SIDE[s].get(net, net), s * edge_spine(net), -110.0 + LOWER, s * (edge_spine(net) + 0.8), 120.0)

# S5 is split in two mirrored halves, so that csp and csn see equal diffusion.
for s in (-1, 1):
    n = SIDE[s]
    fingers(S4P, placed(s, 40.0, S4P), Y_SWP, alternate(S4P[3], n["cf"], n["o"]), ["p1b"] * S4P[3],
            two_tracks(n["cf"], n["o"]), {"p1b": 6.3})
    fingers(S1P, placed(s, 12.0, S1P), Y_SWP, alternate(S1P[3], n["cs"], n["inp"]), ["p2b"] * S1P[3],
            two_tracks(n["cs"], n["inp"]), {"p2b": 7.5})
    half = S5P[:3] + (S5P[3] // 2,)
    fingers(half, placed(s, 1.5, half), Y_SWP, alternate(half[3], n["cs"], SIDE[-s]["cs"]), ["p1b"] * half[3],
            two_tracks("csp", "csn"), {"p1b": 6.3})
    fingers(S4N, placed(s, 44.0, S4N), Y_SWN, alternate(S4N[3], n["cf"], n["o"]), ["p1"] * S4N[3],
            two_tracks(n["cf"], n["o"]), {"p1": -1.3}, side=-1)
    fingers(S3N, placed(s, 28.0, S3N), Y_SWN, alternate(S3N[3], n["cf"], "vcm"), ["p2"] * S3N[3],
            two_tracks(n["cf"], "vcm"), {"p2": -2.5}, side=-1)
    fingers(S1N, placed(s, 14.0, S1N), Y_SWN, alternate(S1N[3], n["cs"], n["inp"]), ["p2"] * S1N[3],
            two_tracks(n["cs"], n["inp"]), {"p2": -2.5}, side=-1)
    half = S5N[:3] + (S5N[3] // 2,)
    fingers(half, placed(s, 1.5, half), Y_SWN, alternate(half[3], n["cs"], SIDE[-s]["cs"]), ["p1"] * half[3],
            two_tracks("csp", "csn"), {"p1": -1.3}, side=-1)
span = X_SPINE + 1.6 * len(EDGE)
for net, y in (("p1b", Y_SWP + 6.3), ("p2b", Y_SWP + 7.5), ("p1", Y_SWN - 1.3), ("p2", Y_SWN - 2.5)):
    wire("m2", net, -edge_spine(net) - 0.8, y - 0.4, edge_spine(net) + 0.8, y + 0.4)
for y in (Y_SWP, Y_SWN):
    wire("m2", "csp", -4.5, y + 0.45, 4.5, y + 2.05)
    wire("m2", "csn", -4.5, y + 2.95, 4.5, y + 4.55)
tap("ntap1", "avdd", -span, Y_SWP + 8.7, span, Y_SWP + 9.7)
tap("ptap1", "avss", -span, Y_SWP - 4.5, span, Y_SWP - 3.5)
tap("ptap1", "avss", -span, Y_SWN - 5.0, span, Y_SWN - 4.0)
rect("nwell", -span - 1.0, Y_SWP - 1.5, span + 1.0, Y_SWP + 10.9)

# ---------------------------------------------------------------- switch wiring
for s in (-1, 1):
    n = SIDE[s]
    wire("m3", n["cs"], s * 15.6, Y_SWN, s * 14.4, Y_JOG + 0.8)
    wire("m3", n["inp"], s * 20.6, -112.0 + LOWER, s * 19.4, Y_SWP + 5.0)
    wire("m3", n["cf"], s * 31.5, Y_SWN, s * 30.7, Y_JOG - 2.5 + 0.8)
    wire("m3", "vcm", s * 29.3, Y_SWN + 2.5, s * 28.5, Y_SWN + 5.4)
    wire("m3", n["cf"], s * 50.6, Y_SWN, s * 49.4, Y_JOG - 2.5 + 0.8)
    wire("m3", n["o"], s * 46.6, Y_SWN, s * 45.4, Y_SWP + 5.0)
    wire("m3", "avss", s * (X_AVSS + 0.6), Y_SWN - 5.0, s * (X_AVSS - 0.6), Y_RING)
    wire("m4", n["cs"], s * 9.8, plates[n["cs"]] + 0.8, s * 11.0, Y_JOG - 0.8)
    wire("m4", n["cs"], s * 2.4, Y_JOG - 0.8, s * 15.6, Y_JOG + 0.8)
    wire("m4", n["cf"], s * 2.5 * PX - 0.6, plates[n["cf"]] + 0.8, s * 2.5 * PX + 0.6, Y_JOG - 3.3)
    wire("m4", n["cf"], s * 30.7, Y_JOG - 3.3, s * (2.5 * PX + 0.6), Y_JOG - 1.7)
    wire("m4", n["o"], s * 45.4, Y_SWP + 3.0, s * (edge_spine("o") + 0.8), Y_SWP + 5.0)
    wire("m4", "vcm", s * 28.5, Y_SWN + 4.6, s * (edge_spine("vcm") + 0.8), Y_SWN + 5.4)
    wire("m3", "avdd", s * edge_spine("avdd"), 100.0, s * (edge_spine("avdd") + 0.8), 203.0)
wire("m3", "csp", -3.6, Y_SWN, -2.4, Y_JOG + 0.8)
wire("m3", "csn", 2.4, Y_SWN, 3.6, Y_JOG + 0.8)
# bottom buses, avdd between p2eb and vcm
for net, y in (("p2e", -108.0 + LOWER), ("p2eb", -106.0 + LOWER), ("avdd", -104.0 + LOWER), ("vcm", -102.0 + LOWER)):
    wire("m4", net, -edge_spine(net) - 0.8, y - 0.8, edge_spine(net) + 0.8, y + 0.8)
wire("m4", "avdd", -span, BUSES["avdd"] - 1.5, span, BUSES["avdd"] + 1.5)

# ================================================================ S2, cmfb and load capacitors
ROW_P = ["vcm", "outp", "avss", "p1b", "p2b"]                                # below the pmos row
ROW_M = ["rop", "rgp", "cmfb"]                                               # between the rows
ROW_N = ["vcm", "vbn", "outp", "avss", "p1", "p2", "p1b", "p2b"]             # above the nmos row
SWITCHES_N = [("xsrv", 0.5, "vcm", "p1", "rop"), ("xsrb", 0.6, "vbn", "p1", "rgp"),
              ("xdrb", 0.3, "rgp", "p1b", "rgp"), ("xsso", 0.5, "outp", "p2", "rop"),
              ("xssg", 0.6, "cmfb", "p2", "rgp")]
SWITCHES_P = [("xtrv", 1.0, "vcm", "p1b", "rop"), ("xtso", 1.0, "outp", "p2b", "rop")]
for s in (-1, 1):
    n = SIDE[s]
    name = lambda net: n.get({"outp": "o", "rop": "ro", "rgp": "rg"}.get(net, ""), net)
    reach = s * span

    # ------------------------------------------------ S2
    fingers(S2N, placed(s, 11.0, S2N), Y_S2N, alternate(S2N[3], n["o"], n["sum"]), ["p2e"] * S2N[3],
            two_tracks(n["o"], n["sum"]), {"p2e": -1.3}, side=-1)
    fingers(S2P, placed(s, 13.0, S2P), Y_S2P, alternate(S2P[3], n["o"], n["sum"]), ["p2eb"] * S2P[3],
            two_tracks(n["o"], n["sum"]), {"p2eb": 6.3})
    tap("ptap1", "avss", min(s * 105.0, s * 10.0), Y_S2N - 6.0, max(s * 105.0, s * 10.0), Y_S2N - 5.0)
    tap("ntap1", "avdd", min(reach, s * 12.0), Y_S2P + 7.6, max(reach, s * 12.0), Y_S2P + 8.6)
    rect("nwell", reach + s * 1.0, Y_S2P + 6.9, s * 11.0, Y_S2P + 9.8)
    rect("nwell", s * 11.0, Y_S2P - 1.5, s * 21.0, Y_S2P + 9.8)
    wire("m3", n["sum"], s * 14.6, Y_S2N, s * 13.4, Y_PAIR - 14.3)
    wire("m3", n["sum"], s * 14.6, Y_PAIR - 15.7, s * 3.4, Y_PAIR - 14.3)
    via("m3", "tm2" if s < 0 else "tm1", s * 4.0, Y_PAIR - 15.0, 2, 2, 2, 2)
    wire("m3", n["o"], s * 17.6, Y_S2N, s * 16.4, Y_S2N + 21.3)
    wire("m4", n["o"], s * 16.4, Y_S2N + 19.7, s * (edge_spine("o") + 0.8), Y_S2N + 21.3)

    # ------------------------------------------------ S2 clock lines
    # p2e and p2eb drop beside S2 into a lane by its substrate tie and run out to
    # their spines clear of the CMFB. The avss strip over the lane reaches under
    # the capacitor plates, since a Metal5 edge couples to Metal2 up to 8 um away.
    wire("m2", "p2e", s * 12.0, Y_S2N - 1.7, s * 22.5, Y_S2N - 0.9)
    wire("m3", "p2e", s * 21.5, Y_LANE + 0.6, s * 22.5, Y_S2N - 0.9)
    wire("m2", "p2e", s * 21.5, Y_LANE + 0.6, s * (edge_spine("p2e") + 0.8), Y_LANE + 1.2)
    wire("m2", "p2eb", s * 14.0, Y_S2P + 5.9, s * 24.0, Y_S2P + 6.7)
    wire("m3", "p2eb", s * 23.0, Y_LANE - 0.3, s * 24.0, Y_S2P + 6.7)
    wire("m2", "p2eb", s * 23.0, Y_LANE - 0.3, s * (edge_spine("p2eb") + 0.8), Y_LANE + 0.3)
    wire("m4", "avss", s * 56.0, Y_LANE - 1.15, s * (X_AVSS + 0.9), Y_LANE + 6.55)

    # ------------------------------------------------ load capacitor, aoutp over avss
    put(pcell("cmim", w=f"{LOAD}u", l=f"{LOAD}u"), s * 38.5 - LOAD / 2, 66.6)
    via("m3", "tm1", s * 56.0, 86.0, 2, 2, 2, 2)
    rect("tm1", s * 57.0, 85.0, s * 48.0, 87.0)
    rect("m5", s * 38.5 - 2.0, Y_S2N - 6.4, s * 38.5 + 2.0, 66.6)
    via("m2", "m5", s * 38.5, Y_S2N - 5.5, 3, 1)

    # ------------------------------------------------ sense capacitor, outp over cmfb
    put(pcell("cmim", w=f"{SENSE}u", l=f"{SENSE}u"), s * 68.9 - SENSE / 2, 68.0)
    rect("m5", s * 60.4, 74.5, s * 57.5, 77.5)
    via("m3", "m5", s * 58.5, 76.0, 2, 2)
    wire("m4", "cmfb", s * 59.2, 75.2, s * 39.4, 76.8)
    rect("tm1", s * 68.0, 83.0, s * 70.0, 91.5)
    via("m3", "tm1", s * 69.0, Y_S2N + 20.5, 2, 2, 2, 2)

    # ------------------------------------------------ refresh capacitor, rop over rgp
    put(pcell("cmim", w=f"{REFRESH}u", l=f"{REFRESH}u"), s * 90.25 - REFRESH / 2, 70.0)
    rect("tm1", s * 83.6, 79.5, s * 85.6, 87.5)
    via("m3", "tm1", s * 84.6, 86.5, 2, 2, 2, 2)
    rect("m5", s * 84.2, 74.0, s * 81.2, 77.0)
    via("m3", "m5", s * 82.0, 75.5, 2, 2)

    # ------------------------------------------------ cmfb switches
    # The clocks reach the pmos row from below and the nmos row from above. rop,
    # rgp and cmfb stay between the rows and leave them at the inner end, which
    # no clock track reaches, since any clock edge they pick up is held as charge.
    below = {net: Y_CP - 1.4 - 1.2 * i for i, net in enumerate(ROW_P)}
    middle = {net: Y_CP + 2.4 + 1.2 * i for i, net in enumerate(ROW_M)}
    above = {net: Y_CN + 2.0 + 1.2 * i for i, net in enumerate(ROW_N)}
    devices = SWITCHES_N + ([("xdsg", 0.6, "cmfb", "p2b", "cmfb")] if s < 0 else [])
    for index, (_, finger, left, gate, right) in enumerate(devices):
        x = s * (X_CMFB - 1.0 - 3.5 * index) - (2.0 if s > 0 else 0.0)
        single("nmosHV", 0.45, finger, left, gate, right, x, Y_CN, above, middle, flip=True)
    for index, (_, finger, left, gate, right) in enumerate(SWITCHES_P):
        x = s * (X_CMFB - 1.0 - 3.5 * index) - (2.0 if s > 0 else 0.0) + 1.2
        single("pmosHV", 0.4, finger, left, gate, right, x, Y_CP, below, middle)
    outer = {"vbn": s * 96.0, "avss": s * (X_AVSS + 0.6)}
    outer.update({net: s * (edge_spine(net) + 0.8) for net in EDGE})
    outer["outp"] = outer["o"]
    for net, y in below.items():
        wire("m2", name(net), outer[net], y - 0.4, s * 88.3, y + 0.4)
    for net, y in middle.items():
        wire("m2", name(net), s * 96.0, y - 0.4, s * {"rop": 83.2, "rgp": 79.5, "cmfb": 38.8}[net], y + 0.4)
    for net, y in above.items():
        wire("m2", name(net), outer[net], y - 0.4, s * (38.8 if net == "vbn" else 75.0), y + 0.4)
    wire("m3", n["ro"], s * 85.2, 86.0, s * 84.0, middle["rop"] + 0.4)
    wire("m3", n["rg"], s * 82.6, 75.0, s * 81.4, middle["rgp"] + 0.4)
    top_tap = above["p2b"] + 1.2
    tap("ptap1", "avss", min(s * 105.0, s * 76.0), top_tap, max(s * 105.0, s * 76.0), top_tap + 1.0)
    rect("nwell", reach + s * 1.0, Y_S2P + 6.9, s * 75.0, Y_CP + 2.5)
    wire("m3", "vbn", s * 45.6, above["vbn"] - 0.6, s * 44.4, Y_SINK + 16.0)
    wire("m3", "cmfb", s * 40.6, 75.0, s * 39.4, Y_SINK - 0.9)

    # cmfb of both sides joined above S2
    wire("m2", "cmfb", s * 40.6, 93.6, 0.0, 94.4)

# ================================================================ pins
# Each label sits on metal over no device, since Magic left one over a gate unattached.
PINS = [("m3", "inp", -20.0, -111.5 + LOWER), ("m3", "inn", 20.0, -111.5 + LOWER),
        ("m3", "outp", -edge_spine("o") - 0.4, 119.5), ("m3", "outn", edge_spine("o") + 0.4, 119.5),
        ("m3", "aoutp", -56.0, 95.0), ("m3", "aoutn", 56.0, 95.0),
        ("m3", "sump", 9.0, Y_PAIR - 15.0), ("m3", "sumn", -9.0, Y_PAIR - 15.0),
        ("m2", "cmfb", 0.0, 94.0),
        ("m3", "csp", -4.0 * PX - 1.5, plates["csp"]), ("m3", "csn", 4.0 * PX + 1.5, plates["csn"]),
        ("m4", "vcm", 0.0, -102.0 + LOWER),
        ("m3", "avss", -X_AVSS, -40.0)]
PINS += [("m4", net, -101.5, y) for net, y in BUSES.items()]
PINS += [("m3", net, -edge_spine(net) - 0.4, -109.5 + LOWER) for net in ("p1", "p1b", "p2", "p2b", "p2e", "p2eb")]
for layer, net, x, y in PINS:
    label(layer, net, x, y)

# Every device is a 3.3 V one, so the thick-oxide marker covers the whole cell.
box = top.dbbox().enlarged(1.0, 1.0)
rect("tgo", box.left, box.bottom, box.right, box.top)

target = Path(__file__).resolve().parent.parent / "build/gds/sha_core.gds"
target.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(target))
