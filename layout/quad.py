"""Switching quad layout"""

import os
import sys

# Sizes (um) and placement
SWITCH_W = 300.0          # each switch, the sum of its two segments
SWITCH_L = 0.45
SWITCH_NG = 30
CAP_SIDE = 24.44          # 0.9 pF coupling capacitor
RES_W = 0.5               # rppd gate bias resistor
RES_L = 12.96
SEGMENT_GAP = 3.0         # between segments, holds a substrate tap and a gate riser
RAIL_W = 5.0              # RF and summing rails, Metal3
RAIL_GAP = 1.0
TRACK_W = 1.5             # gate tracks, Metal4
TRACK_PITCH = 2.5
CAP_GAP = 4.0
STRIP_W = 0.3             # source and drain straps, Metal1 and Metal2

# Segments along the row, mirror-symmetric so each switch and each phase pair
# is centred on the middle of the row.
ROW = ["M1", "M3", "M4", "M2", "M2", "M4", "M3", "M1"]
SWITCHES = {              # top strap net, bottom strap net, gate
    "M1": ("RFP", "SUMP", "G1"),
    "M2": ("RFN", "SUMN", "G2"),
    "M3": ("RFP", "SUMN", "G3"),
    "M4": ("RFN", "SUMP", "G4"),
}
CAPS = [("G1", "LOP", "VGP"), ("G2", "LOP", "VGP"), ("G3", "LON", "VGN"), ("G4", "LON", "VGN")]
TRACK_ORDER = ["G2", "G4", "G3", "G1"]     # bottom to top, equal drop lengths a phase

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Via1": 19,
    "Via2": 29, "Metal3": 30, "ThickGateOx": 44, "Via3": 49, "Metal4": 50,
    "Metal5": 67, "TopMetal1": 126,
}
VIA = 0.19
VIA_SPACE = 0.22
VIA_ARRAY_SPACE = 0.29

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("quad")


def layer(name, datatype=0):
    return layout.layer(LAYERS[name], datatype)


def rect(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(cell, x, y, mirror=False):
    trans = db.DCplxTrans(1.0, 180.0, True, x, y) if mirror else db.DCplxTrans(x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"quad: the kit has no PCell {name}")
    return cell


def via_array(via, x1, y1, x2, y2, margin=0.1):
    """Fill a box with vias, keeping margin to its edges."""
    pitch = VIA + VIA_SPACE
    nx = max(1, int((x2 - x1 - 2 * margin + VIA_SPACE) / pitch))
    ny = max(1, int((y2 - y1 - 2 * margin + VIA_SPACE) / pitch))

    # Widen the row pitch of a large array, which the kit needs in one direction
    space_y = VIA_SPACE
    if nx > 3 and ny > 3:
        space_y = VIA_ARRAY_SPACE
        ny = max(1, int((y2 - y1 - 2 * margin + space_y) / (VIA + space_y)))
    x0 = (x1 + x2 - (nx * pitch - VIA_SPACE)) / 2
    y0 = (y1 + y2 - (ny * (VIA + space_y) - space_y)) / 2
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * pitch
            y = y0 + j * (VIA + space_y)
            rect(via, x, y, x + VIA, y + VIA)


def stack(bottom, top_layer, x, y, columns=2, rows=2, top_columns=2, top_rows=2):
    cell = pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns,
                 vn_rows=rows, vt1_columns=top_columns, vt1_rows=top_rows)
    place(cell, x, y)


def label(metal, net, x1, y1, x2, y2):
    top.shapes(layer(metal, 2)).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(layer(metal, 25)).insert(db.DText(net, (x1 + x2) / 2, (y1 + y2) / 2))


# Draw one segment to learn its geometry
segment_ng = SWITCH_NG // 2
finger_w = round(SWITCH_W / SWITCH_NG / 0.01) * 0.01
segment = pcell("nmosHV", w=f"{finger_w * segment_ng:.2f}u", ws=f"{finger_w:.2f}u",
                l=f"{SWITCH_L}u", ng=str(segment_ng))
active = db.Region(segment.begin_shapes_rec(layer("Activ"))).merged().bbox().to_dtype(layout.dbu)
gates = sorted(b.bbox().to_dtype(layout.dbu).center().x
               for b in db.Region(segment.begin_shapes_rec(layer("GatPoly"))).each())
seg_w = active.width()
height = active.height()
pitch = gates[1] - gates[0]
strip_x = [gates[0] - pitch / 2 + k * pitch for k in range(segment_ng + 1)]

# Place the row, the right half mirrored
collector_h = 2 * RAIL_W + RAIL_GAP + 0.6
top_collector = (height + 1.2, height + 1.2 + collector_h)
bottom_collector = (-1.2 - collector_h, -1.2)
span = len(ROW) * seg_w + (len(ROW) + 1) * SEGMENT_GAP
rails = {
    "RFN": top_collector[0] + 0.3,
    "RFP": top_collector[0] + 0.3 + RAIL_W + RAIL_GAP,
    "SUMP": bottom_collector[1] - 0.3 - RAIL_W,
    "SUMN": bottom_collector[1] - 0.3 - 2 * RAIL_W - RAIL_GAP,
}
track_y = {net: top_collector[1] + 2.0 + k * TRACK_PITCH for k, net in enumerate(TRACK_ORDER)}
risers = []
taps = []

for index, name in enumerate(ROW):
    rf_net, sum_net, gate = SWITCHES[name]
    x0 = SEGMENT_GAP + index * (seg_w + SEGMENT_GAP)
    mirror = index >= len(ROW) // 2
    if mirror:
        place(segment, x0 + seg_w + active.left, -active.bottom, mirror=True)
    else:
        place(segment, x0 - active.left, -active.bottom)
    xs = [x0 + (seg_w - (x - active.left)) if mirror else x0 + (x - active.left) for x in strip_x]
    gx = [x0 + (seg_w - (x - active.left)) if mirror else x0 + (x - active.left) for x in gates]

    # Strap sources and drains, Metal1 and Metal2 with vias along the finger
    for k, x in enumerate(xs):
        rect("Metal1", x - STRIP_W / 2, 0, x + STRIP_W / 2, height)
        via_array("Via1", x - STRIP_W / 2, 0, x + STRIP_W / 2, height, margin=0.1)
        if k % 2 == 0:
            rect("Metal2", x - STRIP_W / 2, 0, x + STRIP_W / 2, top_collector[0])
        else:
            rect("Metal2", x - STRIP_W / 2, bottom_collector[1], x + STRIP_W / 2, height)

    # Collect each side and tie it to its rail
    left, right = min(xs) - STRIP_W / 2, max(xs) + STRIP_W / 2
    rect("Metal2", left, top_collector[0], right, top_collector[1])
    rect("Metal2", left, bottom_collector[0], right, bottom_collector[1])
    y = rails[rf_net]
    via_array("Via2", left, y, right, y + RAIL_W, margin=0.2)
    y = rails[sum_net]
    via_array("Via2", left, y, right, y + RAIL_W, margin=0.2)

    # Strap the gates above the fingers
    strap = (height + 0.40, height + 0.76)
    for x in gx:
        rect("GatPoly", x - SWITCH_L / 2, height, x + SWITCH_L / 2, strap[1])
        rect("Cont", x - 0.08, strap[0] + 0.10, x + 0.08, strap[0] + 0.26)
    rect("GatPoly", min(gx) - SWITCH_L / 2, strap[0], max(gx) + SWITCH_L / 2, strap[1])
    riser_x = x0 + seg_w + SEGMENT_GAP / 2 if mirror else x0 - SEGMENT_GAP / 2
    if mirror:
        rect("Metal1", min(gx) - 0.2, strap[0], riser_x + 0.3, strap[1])
    else:
        rect("Metal1", riser_x - 0.3, strap[0], max(gx) + 0.2, strap[1])
    risers.append((riser_x, gate))

    # Tap the substrate beside each segment
    taps.append(x0 - SEGMENT_GAP / 2)
taps.append(span - SEGMENT_GAP / 2)

# Thick oxide over the whole row
rect("ThickGateOx", SEGMENT_GAP - 0.27, -0.52, span - SEGMENT_GAP + 0.27, height + 1.0)

# Rails across the row
for net, y in rails.items():
    rect("Metal3", 0, y, span, y + RAIL_W)
    label("Metal3", net, 0, y, 1.0, y + RAIL_W)

# Tie substrate taps with one Metal1 line under the drain straps
tap = pcell("ptap1", w="1.0u", l=f"{height - 1.0:.2f}u")
vss_line = (-0.9, -0.5)
for x in taps:
    place(tap, x - 0.5, 0.5)
    rect("Metal1", x - 0.42, vss_line[0], x + 0.42, 1.0)
rect("Metal1", 0, vss_line[0], span, vss_line[1])
label("Metal1", "VSS", 0, vss_line[0], 0.4, vss_line[1])

# Gate tracks across the row, joined to the risers
for net, y in track_y.items():
    rect("Metal4", 0, y - TRACK_W / 2, span, y + TRACK_W / 2)
for x, gate in risers:
    y = track_y[gate]
    rect("Metal1", x - 0.3, height + 0.4, x + 0.3, y + 0.31)
    stack("Metal1", "Metal4", x, y)

# Coupling capacitors above the tracks, LOP pair left and LON pair right
cap = pcell("cmim", w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
cap_pitch = CAP_SIDE + 1.2 + CAP_GAP
caps_left = (span - (4 * cap_pitch - CAP_GAP)) / 2 + 0.6
cap_y = max(track_y.values()) + TRACK_W / 2 + 4.0
resistor = pcell("rppd", w=f"{RES_W}u", l=f"{RES_L}u", b="0")
via_y = cap_y + CAP_SIDE + 0.6 + 1.2 + 1.05
res_y = via_y + 1.05 + 0.6 + 0.43
bias_y = res_y + RES_L + 1.5
for k, (gate, lo_net, bias_net) in enumerate(CAPS):
    x = caps_left + k * cap_pitch
    xc = x + CAP_SIDE / 2
    place(cap, x, cap_y)

    # Drop the top plate to its gate track
    rect("TopMetal1", xc - 1.05, track_y[gate], xc + 1.05, cap_y + 1.0)
    stack("Metal4", "TopMetal1", xc, track_y[gate], columns=3, rows=2, top_columns=2, top_rows=2)

    # Bias the top plate through its resistor
    rect("TopMetal1", xc - 1.05, cap_y + CAP_SIDE - 1.0, xc + 1.05, via_y)
    stack("Metal1", "TopMetal1", xc, via_y, columns=3, rows=3, top_columns=2, top_rows=2)
    place(resistor, xc - RES_W / 2, res_y)
    rect("Metal1", xc - 0.23, via_y, xc + 0.23, res_y - 0.13)
    rect("Metal1", xc - 0.23, res_y + RES_L + 0.13, xc + 0.23, bias_y + 0.6)
    stack("Metal1", "Metal2", xc, bias_y + 0.6)

# Join each phase's bottom plates and bias line
for lo_net, bias_net, first in (("LOP", "VGP", 0), ("LON", "VGN", 2)):
    x1 = caps_left + first * cap_pitch - 0.6
    x2 = caps_left + first * cap_pitch + cap_pitch + CAP_SIDE + 0.6
    rect("Metal5", x1, cap_y - 0.6, x2, cap_y + CAP_SIDE + 0.6)
    rect("Metal2", x1, bias_y, x2, bias_y + 1.2)
    if first == 0:
        rect("Metal5", 0, cap_y - 0.6, x1, cap_y + 4.0)
        label("Metal5", lo_net, 0, cap_y - 0.6, 1.0, cap_y + 4.0)
        rect("Metal2", 0, bias_y, x1, bias_y + 1.2)
        label("Metal2", bias_net, 0, bias_y, 1.0, bias_y + 1.2)
    else:
        rect("Metal5", x2, cap_y - 0.6, span, cap_y + 4.0)
        label("Metal5", lo_net, span - 1.0, cap_y - 0.6, span, cap_y + 4.0)
        rect("Metal2", x2, bias_y, span, bias_y + 1.2)
        label("Metal2", bias_net, span - 1.0, bias_y, span, bias_y + 1.2)

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/quad.gds"
os.makedirs(os.path.dirname(out), exist_ok=True)
layout.write(out)
bbox = top.dbbox()
print(f"quad: {bbox.width():.1f} x {bbox.height():.1f} um, {out}")
