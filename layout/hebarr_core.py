# ==============================================================================
# hebarr_core.py    Drawn core from the kit's PCells
# ==============================================================================

import math
import os
import shutil
import sys
import tempfile
from collections import Counter, namedtuple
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
NMOS_GAP   = 1.00   # between two NMOS islands
ROW_GAP    = 1.00
TIE_LEFT   = 1.20   # tie overhang on the left, carries the tie stub
EXTRA_GAP  = 3.00   # before and between capacitors and the pnpMPA

# A gate shorter than this has no room for its stub between the source and
# drain stubs, so its pad runs on Metal1 past the drain, and the next device
# moves right by JOG_ROOM.
SHORT_GATE = 0.50
JOG        = 0.30   # jog stub beyond the active
JOG_ROOM   = 0.45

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


# The PCells draw some shapes twice
def distinct(cell, layer):
    boxes = {(b.left, b.bottom, b.right, b.top)
             for b in (shape.dbbox() for shape in cell.each_shape(layout.layer(*layer)) if not shape.is_text())}
    return [db.DBox(*b) for b in sorted(boxes)]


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
# Devices
# ------------------------------------------------------------------------------
# Each unit is drawn under its own name, with w the total width of its ng
# fingers, and each level of a series stack is a unit of its own. A dummy
# has every terminal on its island's rail.
Unit = namedtuple("Unit", "drain gate source w l ng", defaults=(1,))
devices = {}
pcells = {}


# An island on vss holds NMOS, and any other holds PMOS in a well on its rail.
def kind_of(rail):
    return "nmos" if rail == "vss" else "pmos"


def pcell(kind, name):
    unit = devices[name]
    key = (kind, unit.w, unit.l, unit.ng)
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", {"w": f"{unit.w}u", "l": f"{unit.l}u", "ng": str(unit.ng)})
    return pcells[key]


def finger(name):
    return devices[name].w / devices[name].ng


def advance(kind, name):
    jog = JOG_ROOM if devices[name].l < SHORT_GATE else 0.0
    return bounds(pcell(kind, name), ACTIV).width() + jog


def add(name, drain, gate, source, w, l, ng=1):
    devices[name] = Unit(drain, gate, source, w, l, ng)
    return name


def stack(name, chain, gate, w, l, ng=1):
    return [add(f"{name}{level}", drain, gate, source, w, l, ng)
            for level, (drain, source) in enumerate(zip(chain, chain[1:]), start=1)]


def dummy(rail, w, l):
    return add(f"dummy_{rail}_{w}x{l}", rail, rail, rail, w, l)


# Each letter takes the next unit of its list, and a single name repeats. An
# iterator passed in goes on where the last row left it.
def pattern(letters, **names):
    queues = {key: repeat(value) if isinstance(value, str) else iter(value) for key, value in names.items()}
    return [next(queues[letter]) for letter in letters]


# bias input and integrator bias
bias_input = stack("in", ["ibias", "nin", "vss"], "ibias", 1, 10)
bias_ibint = stack("ib", ["ibm", "nib", "vss"], "ibias", 1, 10)
add("ibc", "ibint", "ibias", "ibm", 10, 1)

# fed stack and its sink
fed_sink = stack("fd", ["fm", "nfd1", "nfd2", "nfd3", "vss"], "ibias", 1, 10)
add("fdc", "vbot", "ibias", "fm", 10, 1)
add("d1", "vg2", "vg2", "vdd", 2, 8)
add("d2", "vbot", "vbot", "vg2", 2, 8)

# log drain cascode bias
add("cf", "vdd", "vbot", "vcas", 1, 2)
add("csc", "vcas", "ibias", "csm", 1.5, 1)
vcas_sink = stack("cs", ["csm", "cs1", "vss"], "ibias", 0.15, 10)

# junction bias lines
pmos_sink = stack("pn", ["vbp", "pbm3", "pbm2", "pbm1", "vss"], "ibias", 0.15, 10)
add("pb", "vbp", "vbp", "vdd", 1, 10)
nmos_feed = stack("nf", ["vbn", "nfm", "vdd"], "vbp", 1, 10)
add("nd", "vbn", "vbn", "vss", 1, 10)

# base sink
base_sink = stack("bs", ["bm1", "bm2", "bm3", "bm4", "bm5", "bm6", "bm7", "bm8", "vss"], "ibias", 1, 10)
add("bsc", "vb", "ibias", "bm1", 10, 1)

# base buffer
base_tail = stack("bt", ["t1", "t1c", "t1b", "t1a", "vdd"], "vbp", 1, 10)
add("base_feedback", "m1", "vsb_sense", "t1", 1, 8)
add("base_input", "o1", "vb", "t1", 1, 8)
base_load_a = stack("bla", ["m1", "l1a1", "l1a2", "vss"], "m1", 0.3, 10)
base_load_b = stack("blb", ["o1", "l1b1", "l1b2", "vss"], "m1", 0.3, 10)
base_out = stack("bo", ["vsb", "l1o1", "l1o2", "vss"], "o1", 2.4, 10, 8)
add("base_pull", "vsb", "vbp", "vdd", 1, 10)

# spanning string, each element in its own well and drawn in two halves
string = [add(f"s{level}", drain, drain, source, w, l)
          for level, (drain, source, w, l) in enumerate([("n1", "vdd", 5, 1), ("n2", "n1", 5, 1), ("n3", "n2", 10, 2),
                                                         ("n4", "n3", 10, 2), ("n5", "n4", 10, 2),
                                                         ("n6", "n5", 10, 2), ("vsb", "n6", 10, 2)], start=1)]

# source buffer
source_tail = stack("st", ["t2", "t2m", "vss"], "vbn", 1, 10)
add("source_feedback", "d2a", "vsh_sense", "t2", 0.25, 10)
add("tap0", "d20", "n2", "t2", 0.25, 10)
add("tap1", "d21", "n1", "t2", 0.25, 10)
add("tap2", "d22", "n3", "t2", 0.25, 10)
add("select_fixed", "m2", "vss", "d2a", 0.15, 0.13)
add("select0", "o2", "sel0_n", "d20", 0.15, 0.13)
add("select1", "o2", "sel1_n", "d21", 0.15, 0.13)
add("select2", "o2", "sel2_n", "d22", 0.15, 0.13)
parks = [add(name, drain, gate, "t2", 0.15, 0.13)
         for name, drain, gate in (("park01", "d20", "sel1_n"), ("park02", "d20", "sel2_n"), ("park10", "d21", "sel0_n"),
                                   ("park12", "d21", "sel2_n"), ("park20", "d22", "sel0_n"), ("park21", "d22", "sel1_n"))]
add("source_load_a", "m2", "m2", "vdd", 1, 2)
add("source_load_b", "o2", "m2", "vdd", 1, 2)
add("source_out", "vsh", "o2", "vdd", 16, 2, 2)
add("source_pull", "vsh", "vbn", "vss", 1, 10)

# Generators: each group is a run of 1/8 um series pairs, one unit for A,
# three for B and twelve for C. The lists give the levels in the order in
# which the generator rows take them.
generator = {}
for side, drain in ((1, "x1"), (2, "x2")):
    l = 8
    for part, count in (("a", 1), ("b", 3), ("c", 12)):
        middle = f"g{side}{part}m"
        end = drain if part == "a" else f"g{side}{part}d"
        first = [add(f"g{side}{part}_1", middle, "vg2", "vdd", 1, l)] * count
        second = [add(f"g{side}{part}_2", end, "vg2", middle, 1, l)] * count
        generator[f"{part}{side}"] = first + second if part == "a" else second + first

# group and park switches
for name, drain, gate, source in (("w1b0", "x1", "sel0_n", "g1bd"), ("w1b2", "x1", "sel2_n", "g1bd"),
                                  ("w1c2", "x1", "sel2_n", "g1cd"), ("w2b0", "x2", "sel0_n", "g2bd"),
                                  ("w2b1", "x2", "sel1_n", "g2bd"), ("w2c1", "x2", "sel1_n", "g2cd"),
                                  ("p1b1", "g1bd", "sel1_n", "vdd"), ("p1c0", "g1cd", "sel0_n", "vdd"),
                                  ("p1c1", "g1cd", "sel1_n", "vdd"), ("p2b2", "g2bd", "sel2_n", "vdd"),
                                  ("p2c0", "g2cd", "sel0_n", "vdd"), ("p2c2", "g2cd", "sel2_n", "vdd")):
    add(name, drain, gate, source, 0.15, 2)
switches = ["w1b0", "w1b2", "w1c2", "p1b1", "p1c0", "p1c1", "w2b0", "w2b1", "w2c1", "p2b2", "p2c0", "p2c2"]

# logs and their cascodes
add("l1", "l1d", "g1", "x1", 5, 1)
add("l2", "l2d", "vg2", "x2", 5, 1)
add("l1c", "vss", "vcas", "l1d", 4, 0.5)
add("l2c", "vss", "vcas", "l2d", 4, 0.5)

# anti-log, replica and the replica sink
add("anti_log", "da", "g1", "vsh", 5.4, 16)
add("replica", "dr", "g1", "vsh", 5.4, 16)
add("ac", "idiv_src", "g1", "da", 4.8, 0.3)
add("rc", "rin", "g1", "dr", 4.8, 0.3)
sink_in = stack("ri", ["rin", "ri1", "ri2", "vss"], "rin", 0.15, 10)
sink_out = stack("ro", ["idiv_rep", "ro1", "ro2", "vss"], "rin", 0.15, 10)

# log OTA
pair_p = stack("inp", ["mirror", "ota_p1", "ota_p2", "ota_p3", "ota_p4", "tail"], "x2", 0.5, 10)
pair_n = stack("inn", ["g1", "ota_n1", "ota_n2", "ota_n3", "ota_n4", "tail"], "x1_sense", 0.5, 10)
add("load", "mirror", "mirror", "vdd", 2, 2)
add("out", "g1", "mirror", "vdd", 2, 2)
add("tc", "tail", "ibias", "tailb", 1.5, 2)
ota_tail = stack("t", ["tailb", "tailm", "vss"], "ibias", 0.15, 10)

# ------------------------------------------------------------------------------
# Matched groups
# ------------------------------------------------------------------------------
# Members by their units, then the dummies that may flank them. The string's
# two element sizes form one group, since the taps divide V_EB by the
# elements' drops in series.
groups = {
    "fed_stack":      ({"d1": ["d1"] * 4, "d2": ["d2"] * 4},
                       [dummy("vdd", 2, 8)]),
    "string":         ({name: [name] * 2 for name in string},
                       [dummy("n6", 10, 2)]),
    "generators":     ({f"g{side}{part}": generator[f"{part}{side}"] for part in "abc" for side in (1, 2)},
                       [dummy("vdd", 1, 8)]),
    "divider_output": ({"anti_log": ["anti_log"] * 12, "replica": ["replica"] * 12},
                       [dummy("vsh", 5.4, 16)]),
    "logs":           ({"l1": ["l1"] * 4, "l2": ["l2"] * 16},
                       [dummy("x2", 5, 1)]),
    "ota_pair":       ({"inp": pair_p, "inn": pair_n},
                       [dummy("vss", 0.5, 10)]),
    "ota_load":       ({"load": ["load"] * 2, "out": ["out"] * 2},
                       [dummy("vdd", 2, 2)]),
    "bias_mirror":    ({"input": bias_input, "ibint": bias_ibint, "fed_sink": fed_sink, "base_sink": base_sink},
                       [dummy("vss", 1, 10)]),
    "replica_sink":   ({"rin": sink_in, "rout": sink_out},
                       [dummy("vss", 0.15, 10)]),
    "base_pair":      ({"feedback": ["base_feedback"] * 2, "input": ["base_input"] * 2},
                       [dummy("t1", 1, 8)]),
    "base_load":      ({"mirror": base_load_a, "output": base_load_b},
                       [dummy("vss", 0.3, 10)]),
    "source_pair":    ({"feedback": ["source_feedback"] * 2, "tap0": ["tap0"] * 2, "tap1": ["tap1"] * 2,
                        "tap2": ["tap2"] * 2},
                       [dummy("vss", 0.25, 10)]),
    "source_load":    ({"mirror": ["source_load_a"] * 2, "output": ["source_load_b"] * 2},
                       [dummy("vdd", 1, 2)]),
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Rows bottom up, each a list of islands (rail, devices) and then any
# capacitors (top, bottom, size) and pnpMPA (collector, base, emitter). A
# stack of an odd number of levels cannot share a centroid with its partner
# in a plain ABBA row, so the log OTA's input pair, the base buffer's loads
# and the replica sink have a dummy at the centre. Where a group spans two
# rows, the upper row is the lower one reversed, and both are centred on one
# axis. The generators' four rows nest two such pairs about one centre line,
# so the channels of the first and third rows hold as many tracks. Each
# output row is symmetric on its own. Each row's channel lists its tracks
# from the row outward, and a vss track, which is drawn across the whole
# channel, keeps the quiet nodes from the outputs, the integrator bias and
# the select lines.
Row = namedtuple("Row", "islands tracks extras axis", defaults=((), None))

# generator rows
OUTER = "CcBCcbCcCcbcCBcC"
INNER = "cCAcbCcCcCcBCacC"
generator_queues = {key: iter(value) for key, value in generator.items()}


def generator_row(letters):
    queues = generator_queues
    return ("vdd", [dummy("vdd", 1, 8)] + pattern(letters, C=queues["c1"], c=queues["c2"], B=queues["b1"],
                                                    b=queues["b2"], A=queues["a1"], a=queues["a2"])
            + [dummy("vdd", 1, 8)])


# bias mirror rows
BIAS = "SFISBSFS"
bias_queues = {"S": iter(base_sink), "F": iter(fed_sink), "I": iter(bias_input), "B": iter(bias_ibint)}


def bias_row(letters):
    return ("vss", [dummy("vss", 1, 10)] + pattern(letters, **bias_queues) + [dummy("vss", 1, 10)])


def output_row(letters):
    return ("vsh", pattern(letters, A="anti_log", R="replica", d=dummy("vsh", 5.4, 16)))


# string from its end dummy to s2, mirrored about the s1 halves
string_half = [("n6", [dummy("n6", 10, 2), "s7"]), ("n5", ["s6"]), ("n4", ["s5"]), ("n3", ["s4"]),
               ("n2", ["s3"]), ("n1", ["s2"])]

rows = [
    Row([bias_row(BIAS), ("vss", vcas_sink + pmos_sink)],
        ["vss", "ibias", "nin", "nib", "fm", "nfd1", "nfd2", "ibm", "bm1", "bm2", "bm3", "bm4", "bm5", "csm", "cs1",
         "pbm1", "pbm2", "pbm3", "vbp"], axis="bias"),
    Row([bias_row(BIAS[::-1]), ("vss", ["nd"] + source_tail + ["source_pull"] * 2)],
        ["vss", "ibias", "nin", "nib", "nfd2", "nfd3", "bm5", "bm6", "bm7", "bm8", "vbn", "t2m", "t2", "vsh"],
        axis="bias"),
    Row([("vss", base_out[:2])],
        ["vss", "l1o2", "l1o1", "o1", "vsb"]),
    Row([("vss", base_out[2:]), ("vss", [dummy("vss", 10, 1)] + ["ibc"] * 5 + ["fdc", "bsc", dummy("vss", 10, 1)]),
         ("vss", ["csc", "cf"]), ("vss", ["tc"] + ota_tail)],
        ["vss", "l1o2", "o1", "tailm", "tailb", "tail", "ibias", "ibm", "fm", "bm1", "csm", "vcas", "vbot", "vdd",
         "vb", "vss", "ibint"]),
    Row([("t1", pattern("dFIIFd", F="base_feedback", I="base_input", d=dummy("t1", 1, 8))),
         ("vss", pattern("dABBdAABd", A=base_load_a, B=base_load_b, d=dummy("vss", 0.3, 10)))],
        ["vss", "t1", "vsb_sense", "vb", "m1", "l1a1", "l1a2", "l1b1", "l1b2", "o1"]),
    Row(string_half + [("vdd", ["s1", "s1"])] + [(rail, names[::-1]) for rail, names in string_half[::-1]],
        ["vdd", "n1", "n2", "n3", "n4", "n5", "n6", "vsb", "vss", "vb", "g1", "o1", "o2", "vsh"],
        [("cap", "o1", "vsb", 14), ("cap", "o2", "vsh", 14), ("cap", "g1", "vdd", 15),
         ("pnp", "vss", "vb", "vdd", {"w": "1u", "l": "2u"})]),
    Row([("vss", pattern("dABBdAABd", A=sink_in, B=sink_out, d=dummy("vss", 0.15, 10))),
         ("vdd", ["base_pull", "pb"] + nmos_feed)],
        ["vss", "ri1", "ri2", "ro1", "ro2", "rin", "idiv_rep", "vdd", "vbp", "vsb", "nfm", "vbn"]),
    Row([("vss", pattern("dFABCCBAFd", F="source_feedback", A="tap0", B="tap1", C="tap2", d=dummy("vss", 0.25, 10))),
         ("vdd", ["select_fixed", "select0", "select1", "select2"] + parks
          + pattern("dLOOLd", L="source_load_a", O="source_load_b", d=dummy("vdd", 1, 2)) + ["source_out"])],
        ["vss", "t2", "vsh_sense", "n1", "n2", "n3", "d2a", "d20", "d21", "d22", "m2", "o2", "vsh", "vdd", "vss",
         "sel0_n", "sel1_n", "sel2_n"]),
    Row([("vss", pattern("dABBAAdBBABAd", A=pair_p, B=pair_n, d=dummy("vss", 0.5, 10)))],
        ["vss", "tail", "ota_p1", "ota_p2", "ota_p3", "ota_p4", "ota_n1", "ota_n2", "ota_n3", "ota_n4", "mirror",
         "x2", "x1_sense", "g1"]),
    Row([generator_row(OUTER)],
        ["vdd", "vg2", "g1bm", "g1bd", "g2bm", "g2bd", "g1cm", "g1cd", "g2cm", "g2cd"], axis="generators"),
    Row([generator_row(INNER)],
        ["vdd", "vg2", "g1am", "g2am", "g1bm", "g1bd", "g2bm", "g2bd", "g1cm", "g1cd", "g2cm", "g2cd"],
        axis="generators"),
    Row([generator_row(INNER[::-1])],
        ["vdd", "vg2", "g1am", "x1", "g2am", "x2", "g1bm", "g2bm", "g1cm", "g2cm"], axis="generators"),
    Row([generator_row(OUTER[::-1])],
        ["vdd", "vg2", "g1bm", "g2bm", "g1cm", "g2cm"], axis="generators"),
    Row([output_row("dARRAARRAd")],
        ["vsh", "g1", "da", "dr"]),
    Row([output_row("dARRAARRAd")],
        ["vsh", "g1", "da", "dr"]),
    Row([output_row("dARRAARRAd")],
        ["vsh", "g1", "da", "dr"]),
    Row([("x2", [dummy("x2", 5, 1)] + ["l2"] * 8), ("x1", ["l1"] * 4), ("x2", ["l2"] * 8 + [dummy("x2", 5, 1)]),
         ("l1d", ["l1c"]), ("l2d", ["l2c"]), ("da", ["ac"]), ("dr", ["rc"]),
         ("vdd", pattern("dLOOLd", L="load", O="out", d=dummy("vdd", 2, 2)) + switches)],
        ["vdd", "vg2", "x2", "l2d", "x1", "l1d", "g1", "vcas", "da", "dr", "rin", "mirror", "g1bd", "g1cd", "g2bd",
         "g2cd", "vss", "sel0_n", "sel1_n", "sel2_n", "idiv_src"]),
    Row([("vdd", [dummy("vdd", 2, 8), "d1", "d1"]), ("vg2", ["d2"] * 4),
         ("vdd", ["d1", "d1", dummy("vdd", 2, 8)] + base_tail)],
        ["vdd", "vg2", "vbot", "t1", "t1c", "t1b", "t1a", "vbp"]),
]

PORTS  = ["vdd", "vss", "ibias", "sel0_n", "sel1_n", "sel2_n", "idiv_src", "idiv_rep", "ibint", "x1", "x1_sense",
          "vsb", "vsb_sense", "vsh", "vsh_sense"]
PROBES = ["vg2"]
SHIELD = "vss"
QUIET  = ["g1", "x1", "x1_sense", "vsb_sense", "vsh_sense", "n1", "n2", "n3", "n4", "n5", "n6", "vb"]
NOISY  = ["idiv_src", "idiv_rep", "ibint", "sel0_n", "sel1_n", "sel2_n"]

# Metal4 spines from left to right. Nets in one slot share its x, bottom to
# top, and each must end at least two tracks below the next one's start.
spines = ["idiv_src", ("idiv_rep", "da"), ("ibint", "dr"), "sel0_n", "sel1_n", "sel2_n", "vss", ("ibias", "x2"),
          ("nin", "t1"), ("nib", "rin"), ("nfd2", "mirror"), ("bm5", "o2"), ("bm1", "g1bd"), ("fm", "g2bd"),
          ("ibm", "g1cd"), ("csm", "g2cd"), ("vbn", "g1bm"), ("t2", "g2bm"), ("l1o2", "g1cm"), ("tail", "g2cm"),
          "vcas", "vbot", "vbp", "vdd", "o1", "vsb", "vsh", "vg2", "x1", ("x1_sense", "g1am"), "g1", "vb",
          ("vsb_sense", "n1"), ("vsh_sense", "g2am"), "n2", "n3"]
slots = [entry if isinstance(entry, tuple) else (entry,) for entry in spines]
spine_nets = [net for slot in slots for net in slot]

SPINE_X0 = 0.0
PAD_Y    = -3.0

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


# A gate under 0.3 um gets a neck of its own length up to the pad, so that
# the wider pad keeps clear of the contact heads of a narrow device.
def gate_pad(row, net, gate_box, x0, y0, jog_x=None):
    xg = x0 + gate_box.center().x
    top_poly = y0 + gate_box.top
    yg = top_poly + 0.35
    if gate_box.width() < 0.3:
        box(GATPOLY, xg - gate_box.width() / 2, top_poly - 0.05, xg + gate_box.width() / 2, yg)
        box(GATPOLY, xg - 0.15, yg - 0.15, xg + 0.15, yg + 0.15)
    else:
        box(GATPOLY, xg - 0.15, top_poly - 0.05, xg + 0.15, yg + 0.15)
    square(CONT, xg, yg, 0.16)
    box(METAL1, xg - 0.145, yg - 0.195, xg + 0.145, yg + 0.195)
    x_via = xg
    if jog_x is not None:
        box(METAL1, xg, yg - 0.17, jog_x + 0.145, yg + 0.17)
        x_via = jog_x
    square(VIA1, x_via, yg, VIA)
    stub(row, net, x_via, yg - 0.145)


# Gates of every width share the island's centre line, so that units of
# different widths in one group keep a common centroid in y too. Strips
# alternate source and drain from the left.
def mos(row, kind, name, x0, y_centre):
    unit = devices[name]
    cell = pcell(kind, name)
    y0 = y_centre - gate_centroid(cell, 0, 0)[2]
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, y0)))
    strips = distinct(cell, METAL1)
    gates = distinct(cell, GATPOLY)
    if len(strips) != unit.ng + 1 or len(gates) != unit.ng:
        failures.append(f"mos: {name} shows {len(strips)} strips and {len(gates)} gates for {unit.ng} fingers")
        return x0
    for k, strip in enumerate(strips):
        x = x0 + strip.center().x
        y = y0 + (strip.top - 0.145 if strip.height() > 0.4 else strip.center().y)
        via1_on_metal1(x, y)
        stub(row, unit.drain if k % 2 else unit.source, x, y - 0.145)
    active = bounds(cell, ACTIV)
    jog_x = x0 + active.right + JOG if unit.l < SHORT_GATE else None
    for gate in gates:
        gate_pad(row, unit.gate, gate, x0, y0, jog_x)
    placed.append(Placed(row, name, x0 + active.left, x0 + active.right, *gate_centroid(cell, x0, y0)))
    return x0 + advance(kind, name)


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

    # Top plate tab through its own Metal5 island. The PCell's TopMetal1 ends
    # inside the MIM on some sizes, so the tab starts on it.
    box(TOPMETAL1, x0 + min(size, bounds(cell, TOPMETAL1).right - 0.3), y0 + 1.0, x0 + size + 4.6, y0 + 2.64)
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
    return x0 + frame.width(), frame.height()


# ------------------------------------------------------------------------------
# Wells and rows
# ------------------------------------------------------------------------------
# An island is one well (or one substrate strip for NMOS) with its own tie
# along the bottom, holding devices by name. Every island of a row shares the
# row's centre line.
def island(row, rail, names, x0, y0, height):
    kind = kind_of(rail)
    x = x0 + TIE_LEFT
    tie_top = y0 + 1.0
    y_centre = tie_top + 1.0 + height / 2
    well_top = y_centre + height / 2 + 0.31
    for name in names:
        x = mos(row, kind, name, x, y_centre) + DEVICE_GAP
        cell = pcell(kind, name)
        if kind == "pmos":
            well_top = max(well_top, y_centre - gate_centroid(cell, 0, 0)[2] + bounds(cell, NWELL).top)
    x1 = x - DEVICE_GAP
    tie(row, "ntap1" if kind == "pmos" else "ptap1", rail, x0, x1, y0)

    # The well covers the PCells' own wells, which stand out of a row of
    # wider devices at the contact heads of a narrow one.
    if kind == "pmos":
        box(PSD, x0 + TIE_LEFT - 0.18, tie_top + 0.7, x1 + 0.18, tie_top + 1.3 + height)
        box(NWELL, x0 - 0.31, y0 - 0.31, x1 + 0.31, well_top)
    return x1


# first device to last device of an island
def extent(rail, names):
    return sum(advance(kind_of(rail), name) for name in names) + (len(names) - 1) * DEVICE_GAP


def gap_after(islands, index):
    if index + 1 == len(islands):
        return EXTRA_GAP
    return NMOS_GAP if islands[index][0] == islands[index + 1][0] == "vss" else WELL_GAP


# row start to the centre of one island's devices
def centre_offset(islands, index):
    before = sum(TIE_LEFT + extent(*islands[k]) + gap_after(islands, k) for k in range(index))
    return before + TIE_LEFT + extent(*islands[index]) / 2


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


CORE_X0 = SPINE_X0 + 1.0 + PITCH * len(slots) + 2.0
offsets = {index: centre_offset(row.islands, 0) for index, row in enumerate(rows) if row.axis}
axes = {}
for index in offsets:
    axes[rows[index].axis] = max(axes.get(rows[index].axis, 0.0), CORE_X0 + offsets[index])
y = 0.0
channels = []       # (row, [(net, y_track)], x_end)
for index, row in enumerate(rows):
    x = axes[row.axis] - offsets[index] if row.axis else CORE_X0
    widest = max(finger(name) for _, names in row.islands for name in names)
    for k, (rail, names) in enumerate(row.islands):
        x = island(index, rail, names, x, y, widest) + gap_after(row.islands, k)
    height = 2.0 + widest + 0.9
    for extra in row.extras:
        if extra[0] == "cap":
            x = cap(index, extra[1], extra[2], x, y + 0.6, extra[3]) + EXTRA_GAP
            height = max(height, extra[3] + 1.2)
        else:
            x, frame_height = pnp(index, *extra[1:4], x, y + 0.6, **extra[4])
            x += EXTRA_GAP
            height = max(height, frame_height + 1.2)

    nets = {s[1] for s in stubs if s[0] == index}
    order = row.tracks
    for net in sorted(nets - set(order)):
        failures.append(f"tracks: row {index} has no track for {net}")
    for net in sorted(set(order) - nets - {SHIELD}):
        failures.append(f"tracks: row {index} has a track for {net}, which no terminal of the row uses")
    for net in sorted({net for net in order if order.count(net) > 1 and net != SHIELD}):
        failures.append(f"tracks: row {index} has more than one track for {net}")

    y_first = y + height + 0.2
    x_end = max(s[2] for s in stubs if s[0] == index) + 0.145
    channels.append((index, [(net, y_first + PITCH * k) for k, net in enumerate(order)], x_end))
    y += height + 0.2 + PITCH * len(order) + ROW_GAP


def check_shields(where, order):
    for i, a in enumerate(order):
        for j in range(i + 1, len(order)):
            b = order[j]
            if ((a in QUIET and b in NOISY) or (a in NOISY and b in QUIET)) and SHIELD not in order[i + 1:j]:
                failures.append(f"tracks: {where}: no {SHIELD} track between {a} and {b}")


for index, order, _ in channels:
    check_shields(f"row {index}", [net for net, _ in order])

# ------------------------------------------------------------------------------
# Channels and spines
# ------------------------------------------------------------------------------
rows_of = {}
for index, order, _ in channels:
    for net, _ in order:
        rows_of.setdefault(net, set()).add(index)
needed = set(PORTS + PROBES) | {net for net, found in rows_of.items() if len(found) > 1}
for net in sorted(needed - set(spine_nets)):
    failures.append(f"spines: {net} has no spine")
for net in sorted(set(spine_nets) - needed):
    failures.append(f"spines: {net} has a spine but stays in one row")
for net in sorted({net for net in spine_nets if spine_nets.count(net) > 1}):
    failures.append(f"spines: {net} has more than one spine")
stop_on_failures()

# Each spine runs from its lowest track, or from the pad of a port, to its
# highest track, and the vss spine runs the whole height, so that it shields
# the spines on either side.
y_top = max(y_track for _, order, _ in channels for _, y_track in order)
reach = {}
for net in spine_nets:
    ys = [y_track for _, order, _ in channels for name, y_track in order if name == net]
    reach[net] = (PAD_Y if net in PORTS + PROBES else min(ys), y_top if net == SHIELD else max(ys))

for slot in slots:
    for lower, upper in zip(slot, slot[1:]):
        if reach[upper][0] - reach[lower][1] < 2 * PITCH - 1e-6:
            failures.append(f"spines: {upper} starts too close to the end of {lower} in their slot")


def overlap(a, b):
    return reach[a][0] < reach[b][1] and reach[b][0] < reach[a][1]


for i, left in enumerate(slots):
    for j in range(i + 1, len(slots)):
        shielded = any(slot == (SHIELD,) for slot in slots[i + 1:j])
        for a in left:
            for b in slots[j]:
                if ((a in QUIET and b in NOISY) or (a in NOISY and b in QUIET)) and overlap(a, b) and not shielded:
                    failures.append(f"tracks: spines: no {SHIELD} spine between {a} and {b}")
stop_on_failures()

spine_x = [(net, SPINE_X0 + 1.0 + PITCH * k) for k, slot in enumerate(slots) for net in slot]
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

for net, x in spine_x:
    box(METAL4, x - WIRE / 2, reach[net][0] - 0.145, x + WIRE / 2, reach[net][1] + 0.145)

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
# in the next well of the same row, as the log units do. Every unit of a
# member must be placed exactly as often as the member lists it.
placed_count = Counter(device.name for device in placed)
for name in devices:
    if not name.startswith("dummy_") and not placed_count[name]:
        failures.append(f"placement: {name} is never placed")

row_order = {}
for device in placed:
    row_order.setdefault(device.row, []).append(device)
for devices_in_row in row_order.values():
    devices_in_row.sort(key=lambda device: device.left)

worst = 0.0
for group, (members, dummies) in groups.items():
    member_of = {name: member for member, names in members.items() for name in names}
    for member, names in members.items():
        for name, count in Counter(names).items():
            if placed_count[name] != count:
                failures.append(f"matching: {group}: {member} lists {name} {count} times, "
                                f"and it is placed {placed_count[name]} times")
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
