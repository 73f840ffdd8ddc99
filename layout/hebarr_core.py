# ==============================================================================
# hebarr_core.py    Drawn core from the kit's PCells
# ==============================================================================

import os
import sys

PDK_PYTHON = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [PDK_PYTHON, PDK_PYTHON + "/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/hebarr_core.gds"

# ------------------------------------------------------------------------------
# Layers and rules (um)
# ------------------------------------------------------------------------------
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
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

VIA       = 0.19
WIRE      = 0.20
PITCH     = 0.50    # track and spine pitch
DEVICE_GAP = 0.60   # active to active inside a well
WELL_GAP  = 3.40    # well to well, set by nBuLay of the ties (NBL.c)
ROW_GAP   = 3.60
TIE_LEFT  = 1.20    # tie overhang on the left, carries the tie stub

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


# ------------------------------------------------------------------------------
# Terminals and tracks
# ------------------------------------------------------------------------------
# Every terminal gets a vertical Metal2 stub up to its net's Metal3 track in
# the channel above its row. Nets that leave a row climb a Metal4 spine on the
# left, and ports drop from their spine to a labelled Metal1 pad.
stubs = []          # (row, net, x, y_bottom, layer)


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


def mos(row, kind, w, l, drain, gate, source, x0, y0):
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u"})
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
    return bounds(cell, ACTIV).right + x0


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


# ------------------------------------------------------------------------------
# Wells and rows
# ------------------------------------------------------------------------------
# An island is one well (or one substrate strip for NMOS) with its own tie
# along the bottom. Devices are (drain, gate, source, w, l), and a dummy is
# drawn with every terminal on the island's rail.
def island(row, kind, rail, devices, x0, y0):
    x = x0 + TIE_LEFT
    tie_top = y0 + 1.0
    for drain, gate, source, w, l in devices:
        x = mos(row, kind, w, l, drain, gate, source, x, tie_top + 1.0) + DEVICE_GAP
    x1 = x - DEVICE_GAP
    tie(row, "ntap1" if kind == "pmos" else "ptap1", rail, x0, x1, y0)
    if kind == "pmos":
        height = max(device[3] for device in devices)
        box(PSD, x0 + TIE_LEFT - 0.18, tie_top + 0.7, x1 + 0.18, tie_top + 1.3 + height)
        box(NWELL, x0 - 0.31, y0 - 0.31, x1 + 0.31, tie_top + 1.0 + height + 0.31)
    return x1 + (WELL_GAP if kind == "pmos" else 1.0)


def unit(drain, gate, source, w, l, count=1):
    return [(drain, gate, source, w, l)] * count


def dummy(rail, w, l):
    return (rail, rail, rail, w, l)


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# tap string and fed stack units
s2 = unit("vs2", "vs2", "vg1", 0.5, 8, 8)
s3 = unit("vbot", "vbot", "vs2", 0.5, 8, 8)
d1 = unit("vg2", "vg2", "vdd", 2, 8, 2)
d2 = unit("vbot", "vbot", "vg2", 2, 8, 2)

# generators, anti-log and replica, halves about G1
g1 = ("x1", "vg1", "vdd", 1.1, 8)
g2 = ("x2", "vg2", "vdd", 1, 8)
anti_log = ("da", "g1", "vdd", 2, 16)
replica = ("dr", "g1", "vdd", 2, 16)
generators = [dummy("vdd", 1, 8), g2, anti_log, replica, g1,
              replica, anti_log, g2, dummy("vdd", 1, 8)]

log1 = unit("l1d", "g1", "x1", 5, 1, 4)
log2 = unit("l2d", "vg1", "x2", 5, 1, 4)

# NMOS stacks
mirror_nmos = (
    [dummy("vss", 1, 10)]
    + [("nin", "ibias", "vss", 1, 10), ("ibias", "ibias", "nin", 1, 10)]
    + [("nib", "ibias", "vss", 1, 10), ("ibm", "ibias", "nib", 1, 10)]
    + [("nfd3", "ibias", "vss", 1, 10)]
    + [(f"nfd{k - 1}", "ibias", f"nfd{k}", 1, 10) for k in range(3, 1, -1)]
    + [("fm", "ibias", "nfd1", 1, 10)]
    + [("cs1", "ibias", "vss", 0.15, 10), ("csm", "ibias", "cs1", 0.15, 10)]
    + [dummy("vss", 1, 10)]
)
cascode_nmos = (
    [dummy("vss", 10, 1)]
    + unit("ibint", "ibias", "ibm", 10, 1, 5)
    + [("vbot", "ibias", "fm", 10, 1), ("vcas", "ibias", "csm", 1.5, 1), ("vdd", "vbot", "vcas", 1, 2)]
    + [dummy("vss", 10, 1)]
)
sink_nmos = [dummy("vss", 0.15, 10)]
for k, (top_in, top_out) in enumerate([("ri1", "ro1"), ("ri2", "ro2"), ("vss", "vss")], start=1):
    drain_in = "rin" if k == 1 else f"ri{k - 1}"
    drain_out = "idiv_rep" if k == 1 else f"ro{k - 1}"
    sink_nmos += [(drain_in, "rin", top_in, 0.15, 10), (drain_out, "rin", top_out, 0.15, 10)]
sink_nmos += [dummy("vss", 0.15, 10)]

ota_nmos = [dummy("vss", 0.5, 10)]
for k in range(1, 6):
    source_p = "tail" if k == 5 else f"p{k}"
    source_n = "tail" if k == 5 else f"n{k}"
    ota_nmos += [("mirror" if k == 1 else f"p{k - 1}", "x2", source_p, 0.5, 10),
                 ("g1" if k == 1 else f"n{k - 1}", "x1_sense", source_n, 0.5, 10)]
ota_nmos += [dummy("vss", 0.5, 10)]
ota_tail = [("tail", "ibias", "tailb", 1.5, 2), ("tailb", "ibias", "tailm", 0.15, 10),
            ("tailm", "ibias", "vss", 0.15, 10)]

# rows, bottom up, each a list of islands (rail, devices)
rows = [
    ("nmos", [("vss", mirror_nmos)]),
    ("nmos", [("vss", cascode_nmos), ("vss", sink_nmos)]),
    ("nmos", [("vss", ota_nmos), ("vss", ota_tail)]),
    ("pmos", [("vdd", generators + [("mirror", "mirror", "vdd", 4, 2), ("g1", "mirror", "vdd", 4, 2)]),
              ("l1d", [("vss", "vcas", "l1d", 4, 0.5)]),
              ("l2d", [("vss", "vcas", "l2d", 4, 0.5)]),
              ("da", [("idiv_src", "g1", "da", 8, 0.5)]),
              ("dr", [("rin", "g1", "dr", 8, 0.5)])]),
    ("pmos", [("x1", [dummy("x1", 5, 1)] + log1), ("x2", log2), ("x1", log1), ("x2", log2),
              ("x2", log2), ("x1", log1), ("x2", log2), ("x1", log1 + [dummy("x1", 5, 1)])]),
    ("pmos", [("vs2", [dummy("vs2", 0.5, 8)] + s3), ("vg1", s2), ("vg2", d2),
              ("vdd", d1 + [("vg1", "vg1", "vdd", 0.5, 8)])]),
    ("pmos", [("vdd", d1), ("vg2", d2), ("vg1", s2), ("vs2", s3 + [dummy("vs2", 0.5, 8)])]),
]

CAP_ROW = 4        # the logs, whose row is the shortest
SPINE_X0 = 0.0
CORE_X0 = 20.0
y = 0.0
channels = []       # (row, y_first_track, nets)
for index, (kind, islands) in enumerate(rows):
    x = CORE_X0
    for rail, devices in islands:
        x = island(index, kind, rail, devices, x, y)
    height = 2.0 + max(d[3] for _, devices in islands for d in devices) + 0.9
    if index == CAP_ROW:
        cap(index, "g1", "vdd", x + 1.0, y + 0.6, 15)
        height = max(height, 16.2)
    nets = sorted({s[1] for s in stubs if s[0] == index})
    channels.append((index, y + height + 0.6, nets))
    y += height + 0.6 + PITCH * len(nets) + ROW_GAP

# ------------------------------------------------------------------------------
# Channels and spines
# ------------------------------------------------------------------------------
PORTS = ["vdd", "vss", "ibias", "idiv_src", "idiv_rep", "ibint", "x1", "x1_sense"]
PROBES = ["vg1", "vg2"]
rows_of = {}
for index, _, nets in channels:
    for net in nets:
        rows_of.setdefault(net, []).append(index)
shared = sorted(n for n in rows_of if len(rows_of[n]) > 1 and n not in PORTS + PROBES)
spine_nets = PORTS + PROBES + shared
spine_x = {net: SPINE_X0 + 1.0 + PITCH * k for k, net in enumerate(spine_nets)}
PAD_Y = -3.0

track_y = {}
for index, y_first, nets in channels:
    for k, net in enumerate(nets):
        track_y[(index, net)] = y_first + PITCH * k

for index, net, x, y_bottom, layer in stubs:
    y_track = track_y[(index, net)]
    box(layer, x - WIRE / 2, y_bottom, x + WIRE / 2, y_track + 0.145)
    square(VIA2 if layer == METAL2 else VIA3, x, y_track, VIA)

for (index, net), y_track in track_y.items():
    xs = [s[2] for s in stubs if s[0] == index and s[1] == net]
    if net in spine_x:
        xs.append(spine_x[net])
        square(VIA3, spine_x[net], y_track, VIA)
    box(METAL3, min(xs) - 0.145, y_track - WIRE / 2, max(xs) + 0.145, y_track + WIRE / 2)

for net, x in spine_x.items():
    ys = [track_y[(index, net)] for index in rows_of.get(net, [])]
    bottom = PAD_Y if net in PORTS + PROBES else min(ys)
    box(METAL4, x - WIRE / 2, bottom - 0.145, x + WIRE / 2, max(ys) + 0.145)

# ------------------------------------------------------------------------------
# Port pads
# ------------------------------------------------------------------------------
for net in PORTS + PROBES:
    x = spine_x[net]
    square(VIA3, x, PAD_Y, VIA)
    box(METAL3, x - WIRE / 2, PAD_Y - 0.6, x + WIRE / 2, PAD_Y + 0.2)
    square(VIA2, x, PAD_Y, VIA)
    box(METAL2, x - WIRE / 2, PAD_Y - 0.6, x + WIRE / 2, PAD_Y + 0.2)
    square(VIA1, x, PAD_Y, VIA)
    box(METAL1, x - 0.145, PAD_Y - 0.6, x + 0.145, PAD_Y + 0.2)
    top.shapes(layout.layer(*M1_LABEL)).insert(db.DText(net, db.DTrans(x, PAD_Y - 0.4)))

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"{OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
