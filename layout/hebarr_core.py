# ==============================================================================
# hebarr_core.py    Drawn core from the kit's PCells
# ==============================================================================

import math
import os
import shutil
import sys
import tempfile
from collections import namedtuple
from itertools import repeat

PDK_PYTHON = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [PDK_PYTHON, PDK_PYTHON + "/pycell4klayout-api/source/python"]

import klayout.db as db

# The kit's PCell library writes and removes files of fixed names in the
# temporary folder while it loads, so two builds at once break each other.
# Each build loads it in a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="hebarr_pcells_")
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
shutil.rmtree(tempfile.tempdir)
tempfile.tempdir = None

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/hebarr_core.gds"

# ------------------------------------------------------------------------------
# Layers and rules (um)
# ------------------------------------------------------------------------------
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
M1_PIN    = (8, 2)
M1_LABEL  = (8, 25)
VIA1      = (19, 0)
METAL2    = (10, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
NWELL     = (31, 0)
PSD       = (14, 0)
TEXT      = (63, 0)

VIA        = 0.19
WIRE       = 0.20
PITCH      = 0.50   # track and spine pitch
DEVICE_GAP = 0.60   # active to active inside a well
WELL_GAP   = 3.40   # well to well, set by nBuLay of the ties (NBL.c)
ROW_GAP    = 3.60
TIE_LEFT   = 1.20   # tie overhang on the left, carries the tie stub

ISLAND_GAP = {"pmos": WELL_GAP, "nmos": 1.0}

CENTROID_TOLERANCE = 0.10
NEIGHBOUR_REACH    = WELL_GAP + TIE_LEFT   # active to active across a well boundary

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("hebarr_core")


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def bounds(cell, layer):
    return cell.dbbox_per_layer(layout.layer(*layer))


def gate_centroid(cell, x0, y0):
    gate = (db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV)))
            & db.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY))))
    area = x = y = 0.0
    for polygon in gate.each():
        part = polygon.area() * layout.dbu ** 2
        centre = polygon.bbox().center()
        area += part
        x += part * centre.x * layout.dbu
        y += part * centre.y * layout.dbu
    return area, x0 + x / area, y0 + y / area


# ------------------------------------------------------------------------------
# Terminals and tracks
# ------------------------------------------------------------------------------
# Every terminal gets a vertical Metal2 stub up to its net's Metal3 track in
# the channel above its row. Nets that leave a row climb a Metal4 spine on the
# left, and ports drop from their spine to a labelled Metal1 pad.
stubs = []          # (row, net, x, y_bottom, layer)
placed = []         # every drawn MOS, for the matching check
failures = []       # checks that stop the build
Placed = namedtuple("Placed", "row name left right area x y")


def stub(row, net, x, y, layer=METAL2):
    stubs.append((row, net, x, y, layer))


def via1_on_metal1(x, y):
    box(METAL1, x - 0.145, y - 0.17, x + 0.145, y + 0.17)
    square(VIA1, x, y, VIA)


def gate_pad(gate_box, x0, y0):
    xg = x0 + gate_box.center().x
    top_poly = y0 + gate_box.top
    yg = top_poly + 0.35
    box(GATPOLY, xg - 0.15, top_poly - 0.05, xg + 0.15, yg + 0.15)
    square(CONT, xg, yg, 0.16)
    box(METAL1, xg - 0.145, yg - 0.195, xg + 0.145, yg + 0.195)
    square(VIA1, xg, yg, VIA)
    return xg, yg


# Gates of every width share the island's centre line, so that units of
# different widths in one group keep a common centroid in y too.
def mos(row, kind, name, x0, y_centre):
    drain, gate, source, w, l = devices[name]
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u"})
    y0 = y_centre - gate_centroid(cell, 0, 0)[2]
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, y0)))
    strips = sorted((s.dbbox() for s in cell.each_shape(layout.layer(*METAL1))), key=lambda b: b.left)
    strips = [strips[0], strips[-1]]
    for strip, net in zip(strips, (source, drain)):
        x = x0 + strip.center().x
        y = y0 + (strip.top - 0.145 if strip.height() > 0.4 else strip.center().y)
        via1_on_metal1(x, y)
        stub(row, net, x, y - 0.145)
    xg, yg = gate_pad(bounds(cell, GATPOLY), x0, y0)
    stub(row, gate, xg, yg - 0.145)
    active = bounds(cell, ACTIV)
    placed.append(Placed(row, name, x0 + active.left, x0 + active.right,
                         *gate_centroid(cell, x0, y0)))
    return active.right + x0


def tie(row, kind, net, x0, x1, y0):
    cell = layout.create_cell(kind, "SG13_dev", {"w": "1u", "l": f"{x1 - x0:.2f}u"})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(1, False, x1, y0)))
    x = x0 + 0.5
    via1_on_metal1(x, y0 + 0.5)
    stub(row, net, x, y0 + 0.355)


def cap(row, top_net, bottom_net, x0, y0, size):
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{size}u", "l": f"{size}u"})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, y0)))

    # bottom plate tab
    box(METAL5, x0 + size + 0.5, y0 + size - 2.0, x0 + size + 2.0, y0 + size + 0.6)
    square(VIA4, x0 + size + 1.4, y0 + size - 1.0, VIA)
    box(METAL4, x0 + size + 1.3, y0 + size - 1.25, x0 + size + 1.5, y0 + size - 0.75)
    stub(row, bottom_net, x0 + size + 1.4, y0 + size - 1.25, METAL4)

    # top plate tab through its own Metal5 island
    box(TOPMETAL1, x0 + size, y0 + 1.0, x0 + size + 4.6, y0 + 2.64)
    box(METAL5, x0 + size + 2.4, y0 + 1.1, x0 + size + 4.0, y0 + 2.54)
    square(TOPVIA1, x0 + size + 3.2, y0 + 1.82, 0.42)
    square(VIA4, x0 + size + 3.2, y0 + 1.82, VIA)
    stub(row, top_net, x0 + size + 3.2, y0 + 1.67, METAL4)
    return x0 + size + 4.6


# The pnpMPA's collector is its outer p+ ring on the substrate, which is
# also the substrate tie, so the collector must be vss. The PCell marks its
# terminals with texts on their Metal1 pins, and each gets a via and a stub.
# Its size keys are the PCell's own (w and l of the emitter), and the
# schematic must give the a, p, ac and pc that the PCell reports.
PNP_PINS = {"PLUS": "emitter", "MINUS": "base", "TIE": "collector"}


def pnp(row, collector, base, emitter, x0, y0, **size):
    if collector != "vss":
        failures.append(f"pnp: the collector is the substrate, so it must be vss, not {collector}")
    cell = layout.create_cell("pnpMPA", "SG13_dev", size)
    frame = cell.dbbox()
    x_centre, y_centre = x0 - frame.left, y0 - frame.bottom
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x_centre, y_centre)))

    pins = [shape.dbbox() for shape in cell.each_shape(layout.layer(*M1_PIN))]
    nets = {"emitter": emitter, "base": base, "collector": collector}
    found = set()
    for text in cell.each_shape(layout.layer(*TEXT)):
        if not text.is_text() or text.text_string not in PNP_PINS:
            continue
        terminal = PNP_PINS[text.text_string]
        pin = next(pin for pin in pins if pin.contains(text.dtext.trans.disp.to_p()))
        x = x_centre + (pin.right - 0.5 if terminal == "collector" else pin.center().x)
        y = y_centre + (pin.center().y if terminal == "collector" else pin.top - 0.2)
        via1_on_metal1(x, y)
        stub(row, nets[terminal], x, y - 0.145)
        found.add(terminal)
    for terminal in sorted(set(PNP_PINS.values()) - found):
        failures.append(f"pnp: the PCell shows no pin for its {terminal}")
    return x0 + frame.width()


# ------------------------------------------------------------------------------
# Wells and rows
# ------------------------------------------------------------------------------
# An island is one well (or one substrate strip for NMOS) with its own tie
# along the bottom, holding devices by name.
def island(row, kind, rail, names, x0, y0):
    x = x0 + TIE_LEFT
    tie_top = y0 + 1.0
    height = max(devices[name][3] for name in names)
    for name in names:
        x = mos(row, kind, name, x, tie_top + 1.0 + height / 2) + DEVICE_GAP
    x1 = x - DEVICE_GAP
    tie(row, "ntap1" if kind == "pmos" else "ptap1", rail, x0, x1, y0)
    if kind == "pmos":
        box(PSD, x0 + TIE_LEFT - 0.18, tie_top + 0.7, x1 + 0.18, tie_top + 1.3 + height)
        box(NWELL, x0 - 0.31, y0 - 0.31, x1 + 0.31, tie_top + 1.0 + height + 0.31)
    return x1 + ISLAND_GAP[kind]


# first device to last device of a row
def span(kind, islands):
    widths = []
    for _, names in islands:
        for name in names:
            _, _, _, w, l = devices[name]
            widths.append(bounds(layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u"}), ACTIV).width())
    gaps = (len(widths) - len(islands)) * DEVICE_GAP + (len(islands) - 1) * (ISLAND_GAP[kind] + TIE_LEFT)
    return sum(widths) + gaps


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Each unit is (drain, gate, source, w, l) under its own name, and each level
# of a series stack is a unit of its own. A dummy has every terminal on its
# island's rail.
devices = {
    "d1":       ("vg2", "vg2", "vdd", 2, 8),
    "d2":       ("vbot", "vbot", "vg2", 2, 8),
    "s1":       ("vg1", "vg1", "vdd", 0.5, 8),
    "s2":       ("vs2", "vs2", "vg1", 0.5, 8),
    "s3":       ("vbot", "vbot", "vs2", 0.5, 8),
    "g1":       ("x1", "vg1", "vdd", 1.1, 8),
    "g2":       ("x2", "vg2", "vdd", 1, 8),
    "anti_log": ("da", "g1", "vdd", 2, 16),
    "replica":  ("dr", "g1", "vdd", 2, 16),
    "l1":       ("l1d", "g1", "x1", 5, 1),
    "l2":       ("l2d", "vg1", "x2", 5, 1),
    "l1c":      ("vss", "vcas", "l1d", 4, 0.5),
    "l2c":      ("vss", "vcas", "l2d", 4, 0.5),
    "ac":       ("idiv_src", "g1", "da", 8, 0.5),
    "rc":       ("rin", "g1", "dr", 8, 0.5),
    "load":     ("mirror", "mirror", "vdd", 2, 2),
    "out":      ("g1", "mirror", "vdd", 2, 2),
    "ibc":      ("ibint", "ibias", "ibm", 10, 1),
    "fdc":      ("vbot", "ibias", "fm", 10, 1),
    "csc":      ("vcas", "ibias", "csm", 1.5, 1),
    "cf":       ("vdd", "vbot", "vcas", 1, 2),
    "tc":       ("tail", "ibias", "tailb", 1.5, 2),
    "t1":       ("tailb", "ibias", "tailm", 0.15, 10),
    "t2":       ("tailm", "ibias", "vss", 0.15, 10),
}


def stack(name, chain, gate, w, l):
    names = []
    for level, (drain, source) in enumerate(zip(chain, chain[1:]), start=1):
        devices[f"{name}{level}"] = (drain, gate, source, w, l)
        names.append(f"{name}{level}")
    return names


def dummy(rail, w, l):
    name = f"dummy_{rail}_{w}x{l}"
    devices[name] = (rail, rail, rail, w, l)
    return name


# Each letter takes the next unit of its list, and a single name repeats.
def pattern(letters, **names):
    queues = {key: iter(value) if isinstance(value, list) else repeat(value) for key, value in names.items()}
    return [next(queues[letter]) for letter in letters]


bias_input = stack("in", ["ibias", "nin", "vss"], "ibias", 1, 10)
bias_ibint = stack("ib", ["ibm", "nib", "vss"], "ibias", 1, 10)
fed_sink   = stack("fd", ["fm", "nfd1", "nfd2", "nfd3", "vss"], "ibias", 1, 10)
vcas_sink  = stack("cs", ["csm", "cs1", "vss"], "ibias", 0.15, 10)
sink_in    = stack("ri", ["rin", "ri1", "ri2", "vss"], "rin", 0.15, 10)
sink_out   = stack("ro", ["idiv_rep", "ro1", "ro2", "vss"], "rin", 0.15, 10)
pair_p     = stack("inp", ["mirror", "p1", "p2", "p3", "p4", "tail"], "x2", 0.5, 10)
pair_n     = stack("inn", ["g1", "n1", "n2", "n3", "n4", "tail"], "x1_sense", 0.5, 10)

# ------------------------------------------------------------------------------
# Matched groups
# ------------------------------------------------------------------------------
# Members by their units, then the dummies that may flank them
groups = {
    "fed_stack":    ({"d1": ["d1"], "d2": ["d2"]},
                     [dummy("vdd", 2, 8)]),
    "string":       ({"s1": ["s1"], "s2": ["s2"], "s3": ["s3"]},
                     [dummy("vs2", 0.5, 8), dummy("vg1", 0.5, 8), dummy("vdd", 0.5, 8)]),
    "generators":   ({"g1": ["g1"], "g2": ["g2"], "anti_log": ["anti_log"], "replica": ["replica"]},
                     [dummy("vdd", 1, 8)]),
    "logs":         ({"l1": ["l1"], "l2": ["l2"]},
                     [dummy("x1", 5, 1)]),
    "ota_pair":     ({"inp": pair_p, "inn": pair_n},
                     [dummy("vss", 0.5, 10)]),
    "ota_load":     ({"load": ["load"], "out": ["out"]},
                     [dummy("vdd", 2, 2)]),
    "bias_mirror":  ({"input": bias_input, "ibint": bias_ibint, "fed_sink": fed_sink},
                     [dummy("vss", 1, 10)]),
    "replica_sink": ({"rin": sink_in, "rout": sink_out},
                     [dummy("vss", 0.15, 10)]),
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Rows bottom up, each a list of islands (rail, devices). A stack of an odd
# number of levels cannot share a centroid with its partner in a plain ABBA
# row, so the input pair and the replica sink have a dummy at the centre.
# The string's two rows are mirrored about s1, which sits at the centre of
# the fed stack's row.
rows = [
    ("nmos", [("vss", pattern("dFIBFFBIFd", F=fed_sink, I=bias_input, B=bias_ibint, d=dummy("vss", 1, 10))
               + vcas_sink)]),
    ("nmos", [("vss", [dummy("vss", 10, 1)] + ["ibc"] * 5 + ["fdc", "csc", "cf", dummy("vss", 10, 1)]),
              ("vss", pattern("dABBdAABd", A=sink_in, B=sink_out, d=dummy("vss", 0.15, 10)))]),
    ("nmos", [("vss", pattern("dABBAAdBBABAd", A=pair_p, B=pair_n, d=dummy("vss", 0.5, 10))),
              ("vss", ["tc", "t1", "t2"])]),
    ("pmos", [("vdd", [dummy("vdd", 1, 8), "g2", "anti_log", "replica", "g1", "replica", "anti_log", "g2",
                       dummy("vdd", 1, 8)]
               + pattern("dLOOLd", L="load", O="out", d=dummy("vdd", 2, 2))),
              ("l1d", ["l1c"]),
              ("l2d", ["l2c"]),
              ("da", ["ac"]),
              ("dr", ["rc"])]),
    ("pmos", [("x1", [dummy("x1", 5, 1)] + ["l1"] * 4), ("x2", ["l2"] * 4), ("x1", ["l1"] * 4),
              ("x2", ["l2"] * 4), ("x2", ["l2"] * 4), ("x1", ["l1"] * 4), ("x2", ["l2"] * 4),
              ("x1", ["l1"] * 4 + [dummy("x1", 5, 1)])]),
    ("pmos", [("vs2", [dummy("vs2", 0.5, 8)] + ["s3"] * 8), ("vg1", ["s2"] * 8 + [dummy("vg1", 0.5, 8)])]),
    ("pmos", [("vdd", [dummy("vdd", 2, 8), "d1", "d1"]), ("vg2", ["d2"] * 2),
              ("vdd", [dummy("vdd", 2, 8), dummy("vdd", 0.5, 8), "s1", dummy("vdd", 0.5, 8), dummy("vdd", 2, 8)]),
              ("vg2", ["d2"] * 2), ("vdd", ["d1", "d1", dummy("vdd", 2, 8)])]),
    ("pmos", [("vg1", [dummy("vg1", 0.5, 8)] + ["s2"] * 8), ("vs2", ["s3"] * 8 + [dummy("vs2", 0.5, 8)])]),
]
CENTRED_ROWS = [5, 6, 7]

# Channel tracks of each row, from the row outward. The loop nodes are kept
# from the output and bias lines by a vss track, which is drawn across the
# whole channel. The lower string row's channel takes a vss track too, so
# that it holds as many tracks as the fed row's and both string rows lie at
# the same distance from s1.
tracks = [
    ["vss", "ibias", "nin", "nib", "nfd1", "nfd2", "nfd3", "cs1", "fm", "ibm", "csm"],
    ["vss", "ibias", "ibm", "fm", "csm", "vcas", "vbot", "ri1", "ri2", "ro1", "ro2", "rin", "idiv_rep",
     "vdd", "ibint"],
    ["vss", "tailm", "tailb", "tail", "p1", "p2", "p3", "p4", "n1", "n2", "n3", "n4", "mirror", "x2",
     "x1_sense", "ibias", "g1"],
    ["vg2", "x2", "da", "dr", "mirror", "l1d", "l2d", "rin", "vg1", "x1", "vcas", "vdd", "g1", "vss",
     "idiv_src"],
    ["x2", "l2d", "vg1", "x1", "vdd", "g1", "l1d"],
    ["vss", "vg1", "vs2", "vbot"],
    ["vdd", "vg2", "vg1", "vbot"],
    ["vg1", "vs2", "vbot"],
]

PORTS  = ["vdd", "vss", "ibias", "idiv_src", "idiv_rep", "ibint", "x1", "x1_sense"]
PROBES = ["vg1", "vg2"]
SHIELD = "vss"
QUIET  = ["g1", "x1", "x1_sense"]
NOISY  = ["idiv_src", "idiv_rep", "ibint"]

# Metal4 spines from left to right
spines = ["idiv_src", "idiv_rep", "ibint", "ibias", "fm", "ibm", "csm", "vbot", "vss", "x1", "x1_sense",
          "vdd", "g1", "vcas", "x2", "mirror", "l1d", "l2d", "rin", "vs2", "vg1", "vg2"]

CAP_ROW  = 4        # the logs, which share g1 with the capacitor
SPINE_X0 = 0.0
CORE_X0  = 20.0
PAD_Y    = -3.0

# ------------------------------------------------------------------------------
# Rows and channels
# ------------------------------------------------------------------------------
# A layout from an earlier run is removed on a failure, so that no later step
# reads it.
def stop_on_failures():
    if failures:
        for failure in failures:
            print(f"{sys.argv[0]}: {failure}", file=sys.stderr)
        if os.path.exists(OUTPUT):
            os.remove(OUTPUT)
        sys.exit(1)


if len(tracks) != len(rows):
    failures.append(f"tracks: {len(tracks)} channel orders for {len(rows)} rows")
stop_on_failures()

axis = CORE_X0 + TIE_LEFT + max(span(rows[index][0], rows[index][1]) for index in CENTRED_ROWS) / 2
y = 0.0
channels = []       # (row, [(net, y_track)], x_end)
for index, (kind, islands) in enumerate(rows):
    x = CORE_X0 if index not in CENTRED_ROWS else axis - span(kind, islands) / 2 - TIE_LEFT
    for rail, names in islands:
        x = island(index, kind, rail, names, x, y)
    height = 2.0 + max(devices[name][3] for _, names in islands for name in names) + 0.9
    if index == CAP_ROW:
        cap(index, "g1", "vdd", x + 1.0, y + 0.6, 15)
        height = max(height, 16.2)

    nets = {s[1] for s in stubs if s[0] == index}
    order = tracks[index]
    for net in sorted(nets - set(order)):
        failures.append(f"tracks: row {index} has no track for {net}")
    for net in sorted(set(order) - nets - {SHIELD}):
        failures.append(f"tracks: row {index} has a track for {net}, which no terminal of the row uses")
    for net in sorted({net for net in order if order.count(net) > 1 and net != SHIELD}):
        failures.append(f"tracks: row {index} has more than one track for {net}")

    y_first = y + height + 0.6
    x_end = max(s[2] for s in stubs if s[0] == index) + 0.145
    channels.append((index, [(net, y_first + PITCH * k) for k, net in enumerate(order)], x_end))
    y += height + 0.6 + PITCH * len(order) + ROW_GAP


def check_shields(where, order):
    for i, a in enumerate(order):
        for j in range(i + 1, len(order)):
            b = order[j]
            if ((a in QUIET and b in NOISY) or (a in NOISY and b in QUIET)) and SHIELD not in order[i + 1:j]:
                failures.append(f"tracks: {where}: no {SHIELD} track between {a} and {b}")


for index, order, _ in channels:
    check_shields(f"row {index}", [net for net, _ in order])
check_shields("spines", spines)

# ------------------------------------------------------------------------------
# Channels and spines
# ------------------------------------------------------------------------------
rows_of = {}
for index, order, _ in channels:
    for net, _ in order:
        rows_of.setdefault(net, set()).add(index)
needed = set(PORTS + PROBES) | {net for net, found in rows_of.items() if len(found) > 1}
for net in sorted(needed - set(spines)):
    failures.append(f"spines: {net} has no spine")
for net in sorted(set(spines) - needed):
    failures.append(f"spines: {net} has a spine but stays in one row")
for net in sorted({net for net in spines if spines.count(net) > 1 and net != SHIELD}):
    failures.append(f"spines: {net} has more than one spine")

stop_on_failures()

spine_x = [(net, SPINE_X0 + 1.0 + PITCH * k) for k, net in enumerate(spines)]
xs_of_spine = {}
for net, x in spine_x:
    xs_of_spine.setdefault(net, []).append(x)

track_y = {}
for index, order, x_end in channels:
    for net, y_track in order:
        track_y.setdefault((index, net), y_track)

for index, net, x, y_bottom, layer in stubs:
    y_track = track_y[(index, net)]
    box(layer, x - WIRE / 2, y_bottom, x + WIRE / 2, y_track + 0.145)
    square(VIA2 if layer == METAL2 else VIA3, x, y_track, VIA)

for index, order, x_end in channels:
    for net, y_track in order:
        xs = [s[2] for s in stubs if s[0] == index and s[1] == net and track_y[(index, net)] == y_track]
        xs += xs_of_spine.get(net, [])
        if net == SHIELD:
            xs.append(x_end)
        for x in xs_of_spine.get(net, []):
            square(VIA3, x, y_track, VIA)
        box(METAL3, min(xs) - 0.145, y_track - WIRE / 2, max(xs) + 0.145, y_track + WIRE / 2)

# The vss spines run the whole height, so that they shield the spines on
# either side.
y_top = max(y_track for _, order, _ in channels for _, y_track in order)
for net, x in spine_x:
    ys = [y_track for index, order, _ in channels for name, y_track in order if name == net]
    bottom = PAD_Y if net in PORTS + PROBES else min(ys)
    top_y = y_top if net == SHIELD else max(ys)
    box(METAL4, x - WIRE / 2, bottom - 0.145, x + WIRE / 2, top_y + 0.145)

# ------------------------------------------------------------------------------
# Port pads
# ------------------------------------------------------------------------------
for net in PORTS + PROBES:
    x = xs_of_spine[net][0]
    square(VIA3, x, PAD_Y, VIA)
    box(METAL3, x - WIRE / 2, PAD_Y - 0.6, x + WIRE / 2, PAD_Y + 0.2)
    square(VIA2, x, PAD_Y, VIA)
    box(METAL2, x - WIRE / 2, PAD_Y - 0.6, x + WIRE / 2, PAD_Y + 0.2)
    square(VIA1, x, PAD_Y, VIA)
    box(METAL1, x - 0.145, PAD_Y - 0.6, x + 0.145, PAD_Y + 0.2)
    top.shapes(layout.layer(*M1_LABEL)).insert(db.DText(net, db.DTrans(x, PAD_Y - 0.4)))

# ------------------------------------------------------------------------------
# Matching
# ------------------------------------------------------------------------------
# Neither LVS nor the mismatch run sees where a unit sits, so every matched
# group is held to a common centroid here, and every unit needs a unit of its
# group or one of its dummies next to it on both sides. A neighbour may sit
# in the next well of the same row, as the log units do.
row_order = {}
for device in placed:
    row_order.setdefault(device.row, []).append(device)
for devices_in_row in row_order.values():
    devices_in_row.sort(key=lambda device: device.left)

worst = 0.0
for group, (members, dummies) in groups.items():
    member_of = {name: member for member, names in members.items() for name in names}
    units = [device for device in placed if device.name in member_of]
    if not units:
        failures.append(f"matching: {group}: no unit is placed")
        continue
    area = sum(unit.area for unit in units)
    x_common = sum(unit.area * unit.x for unit in units) / area
    y_common = sum(unit.area * unit.y for unit in units) / area

    for member in members:
        own = [unit for unit in units if member_of[unit.name] == member]
        if not own:
            failures.append(f"matching: {group}: {member} has no unit")
            continue
        own_area = sum(unit.area for unit in own)
        dx = sum(unit.area * unit.x for unit in own) / own_area - x_common
        dy = sum(unit.area * unit.y for unit in own) / own_area - y_common
        offset = math.hypot(dx, dy)
        worst = max(worst, offset)
        if offset > CENTROID_TOLERANCE:
            failures.append(f"matching: {group}: centroid of {member} lies {offset:.3f} um from the "
                            f"group's common centroid (dx {dx:+.3f}, dy {dy:+.3f} um)")

    for unit in units:
        neighbours = row_order[unit.row]
        k = neighbours.index(unit)
        for side, other in (("left", neighbours[k - 1] if k > 0 else None),
                            ("right", neighbours[k + 1] if k + 1 < len(neighbours) else None)):
            gap = None if other is None else max(other.left - unit.right, unit.left - other.right)
            where = f"{member_of[unit.name]} unit {unit.name} in row {unit.row} at x = {unit.left:.2f} um"
            if other is None or gap > NEIGHBOUR_REACH + 1e-6:
                failures.append(f"matching: {group}: {where} has no neighbour on its {side}")
            elif other.name not in member_of and other.name not in dummies:
                failures.append(f"matching: {group}: {where} has {other.name} on its {side}, "
                                f"which is neither a unit nor a dummy of the group")

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
stop_on_failures()
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"{OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, "
      f"{len(groups)} matched groups, centroids within {worst:.3f} um")
