"""LO inverter chain layout"""

import os
import sys

# Sizes (um): fingers a stage, PMOS finger widths, and each coupled stage's MIM side and self-bias resistor
L_GATE = 0.45
N_FINGER_W = 2.0
P_FINGER_W = 4.0
FINGERS = [6, 6, 8, 10, 12, 16, 40, 54]
P_WIDTHS = [4.0, 4.0, 4.0, 4.0, 4.0, 4.0, 4.0, 3.5]
COUPLING = {              # stage: MIM side, resistor kind, w, l
    1: (20.0, "rhigh", 0.5, 2.4),
    2: (20.0, "rhigh", 0.5, 2.4),
    3: (23.0, "rhigh", 0.5, 2.4),
    5: (6.8, "rhigh", 0.5, 2.4),
    7: (12.2, "rhigh", 0.5, 2.4),
}
GAP = 5.0                 # before each stage, holds its risers
EDGE = 3.0                # left of the first gap, holds the rail straps
RAIL_W = 8.0              # with its Metal2 strap, 23 mA at 1 and 2 mA/um, above a chain's 22 mA
STRIP_W = 0.3

# The LOP chain is drawn above the axis and mirrored below it for LON, so both
# phases see the same wiring. Stage inputs coupled through a MIM take their
# MIM bottom plate from the riser at RISER_IN and their gate from RISER_GATE.
RISER_IN = 1.0
RISER_GATE = 3.5
CHAINS = (("LIMP", "LOP", 1), ("LIMN", "LON", -1))

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Via1": 19,
    "Metal3": 30, "NWell": 31, "ThickGateOx": 44, "Metal4": 50, "Metal5": 67,
    "TopMetal1": 126,
}
VIA = 0.19
VIA_SPACE = 0.22

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lo_chain")
half = layout.create_cell("lo_chain_half")


def layer(name, datatype=0):
    return layout.layer(LAYERS[name], datatype)


def rect(name, x1, y1, x2, y2, cell=None):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    (cell or half).shapes(layer(name)).insert(box)


def place(device, x, y, rotate=False, cell=None):
    trans = db.DCplxTrans(1.0, 270.0 if rotate else 0.0, False, x, y)
    (cell or half).insert(db.DCellInstArray(device.cell_index(), trans))


def pcell(name, **params):
    device = layout.create_cell(name, "SG13_dev", params)
    if device is None:
        raise SystemExit(f"lo_chain: the kit has no PCell {name}")
    return device


def stack(bottom, top_layer, x, y, columns=2, rows=2, cell=None):
    device = pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns,
                   vn_rows=rows, vt1_columns=2, vt1_rows=2)
    place(device, x, y, cell=cell)


def via_column(x, y1, y2):
    pitch = VIA + VIA_SPACE
    count = max(1, int((y2 - y1 - 0.2 + VIA_SPACE) / pitch))
    y0 = (y1 + y2 - (count * pitch - VIA_SPACE)) / 2
    for j in range(count):
        rect("Via1", x - VIA / 2, y0 + j * pitch, x + VIA / 2, y0 + j * pitch + VIA)


def label(metal, net, x1, y1, x2, y2):
    top.shapes(layer(metal, 2)).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(layer(metal, 25)).insert(db.DText(net, (x1 + x2) / 2, (y1 + y2) / 2))


# Rows above the axis, bottom to top
VSSL_RAIL = (1.2, 1.2 + RAIL_W)
N_ROW = VSSL_RAIL[1] + 0.6
MIDDLE = N_ROW + N_FINGER_W
P_ROW = MIDDLE + 1.82
VDD_RAIL = (P_ROW + P_FINGER_W + 0.6, P_ROW + P_FINGER_W + 0.6 + RAIL_W)
STRAP = (MIDDLE + 0.40, MIDDLE + 0.76)
OUT_BAR = (MIDDLE + 0.25, MIDDLE + 1.55)
RES_ROW = VDD_RAIL[1] + 3.0
CAP_VIA = RES_ROW + 6.0
CAP_ROW = CAP_VIA + 1.05 + 0.6 + 2.0

# Stage slots: wide enough for the stage, and for its MIM where the next stage is coupled
stages = []
x = EDGE
for k, (fingers, p_width) in enumerate(zip(FINGERS, P_WIDTHS), 1):
    nmos = pcell("nmosHV", w=f"{N_FINGER_W * fingers:.2f}u", ws=f"{N_FINGER_W:.2f}u",
                 l=f"{L_GATE}u", ng=str(fingers))
    pmos = pcell("pmosHV", w=f"{p_width * fingers:.2f}u", ws=f"{p_width:.2f}u",
                 l=f"{L_GATE}u", ng=str(fingers))
    width = db.Region(nmos.begin_shapes_rec(layer("Activ"))).merged().bbox().width() * layout.dbu
    slot = GAP + width
    if k in COUPLING and k + 1 in COUPLING:
        slot = max(slot, COUPLING[k][0] + 3.5)
    stages.append({"k": k, "gap": x, "x0": x + GAP, "width": width, "nmos": nmos, "pmos": pmos,
                   "p_width": p_width})
    x += slot
chain_end = x
right_edge = chain_end + GAP + EDGE

for stage in stages:
    k, x0, width = stage["k"], stage["x0"], stage["width"]
    place(stage["nmos"], x0, N_ROW)
    place(stage["pmos"], x0, P_ROW)
    gates = sorted(b.bbox().center().x * layout.dbu
                   for b in db.Region(stage["nmos"].begin_shapes_rec(layer("GatPoly"))).each())
    pitch = gates[1] - gates[0] if len(gates) > 1 else L_GATE + 0.38
    strips = [x0 + gates[0] - pitch / 2 + j * pitch for j in range(len(gates) + 1)]
    gates = [x0 + g for g in gates]

    # Sources to the rails, drains to the output bar
    for j, xs in enumerate(strips):
        if j % 2 == 0:
            rect("Metal1", xs - STRIP_W / 2, VSSL_RAIL[0], xs + STRIP_W / 2, MIDDLE)
            rect("Metal1", xs - STRIP_W / 2, P_ROW, xs + STRIP_W / 2, VDD_RAIL[1])
        else:
            rect("Metal1", xs - STRIP_W / 2, N_ROW, xs + STRIP_W / 2, MIDDLE)
            rect("Metal1", xs - STRIP_W / 2, P_ROW, xs + STRIP_W / 2, P_ROW + stage["p_width"])
            via_column(xs, N_ROW, MIDDLE)
            via_column(xs, P_ROW, P_ROW + stage["p_width"])
            rect("Metal2", xs - STRIP_W / 2, N_ROW, xs + STRIP_W / 2, P_ROW + stage["p_width"])

    # Run the output bar to where the next stage takes it
    if k == len(stages):
        out_right = right_edge
    elif k + 1 in COUPLING:
        out_right = stages[k]["gap"] + RISER_IN + 0.5
    else:
        out_right = stages[k]["gap"] + RISER_GATE + 0.5
    rect("Metal2", strips[1] - STRIP_W / 2, OUT_BAR[0], out_right, OUT_BAR[1])

    # Join the N and P gates through one strap in the middle
    for g in gates:
        rect("GatPoly", g - L_GATE / 2, MIDDLE, g + L_GATE / 2, P_ROW)
        rect("Cont", g - 0.08, STRAP[0] + 0.10, g + 0.08, STRAP[0] + 0.26)
    rect("GatPoly", gates[0] - L_GATE / 2, STRAP[0], gates[-1] + L_GATE / 2, STRAP[1])
    gate_x = stage["gap"] + RISER_GATE
    rect("Metal1", gate_x - 0.35, STRAP[0], gates[-1] + 0.2, STRAP[1])

    # Take the input straight from the stage before, or through the MIM
    if k not in COUPLING:
        stack("Metal1", "Metal2", gate_x, (STRAP[0] + STRAP[1]) / 2)
        continue
    side, kind, res_w, res_l = COUPLING[k]
    in_x = stage["gap"] + RISER_IN
    stack("Metal1", "Metal3", gate_x, (STRAP[0] + STRAP[1]) / 2)
    rect("Metal3", gate_x - 0.35, STRAP[0], gate_x + 0.35, CAP_VIA)
    stack("Metal3", "TopMetal1", gate_x, CAP_VIA, columns=2, rows=2)
    if k > 1:
        stack("Metal2", "Metal4", in_x, (OUT_BAR[0] + OUT_BAR[1]) / 2)
        rect("Metal4", in_x - 0.35, OUT_BAR[0], in_x + 0.35, CAP_VIA)
        stack("Metal4", "Metal5", in_x, CAP_VIA)

    # MIM above the stage, top plate on the gate
    cap = pcell("cmim", w=f"{side}u", l=f"{side}u")
    cap_x = in_x - 0.75 + 0.6
    place(cap, cap_x, CAP_ROW)
    if k > 1:
        rect("Metal5", in_x - 0.75, CAP_VIA - 0.75, in_x + 0.75, CAP_ROW)
    rect("TopMetal1", gate_x - 1.05, CAP_VIA - 1.05, gate_x + 1.05, CAP_ROW + 1.0)
    stage["cap"] = (cap_x - 0.6, cap_x + side + 0.6)

    # Self-bias resistor from the stage output back to its gate
    resistor = pcell(kind, w=f"{res_w}u", l=f"{res_l}u", b="0")
    out_x = stages[k]["gap"] + RISER_IN if k < len(stages) else chain_end + RISER_IN
    res_x = gate_x + 1.5
    place(resistor, res_x + 0.43, RES_ROW + res_w / 2, rotate=True)
    stack("Metal1", "Metal3", gate_x, RES_ROW)
    rect("Metal1", gate_x, RES_ROW - 0.23, res_x + 0.13, RES_ROW + 0.23)
    rect("Metal1", res_x + 0.43 + res_l + 0.13, RES_ROW - 0.23, out_x, RES_ROW + 0.23)
    stack("Metal1", "Metal4", out_x, RES_ROW)
    if k == len(stages) or k + 1 not in COUPLING:
        stack("Metal2", "Metal4", out_x, (OUT_BAR[0] + OUT_BAR[1]) / 2)
        rect("Metal4", out_x - 0.35, OUT_BAR[0], out_x + 0.35, RES_ROW + 0.3)

# Rails and wells along the chain
first, last = stages[0]["x0"], stages[-1]["x0"] + stages[-1]["width"]
rect("Metal1", 0, VSSL_RAIL[0], right_edge, VSSL_RAIL[1])
rect("Metal1", 0, VDD_RAIL[0], right_edge, VDD_RAIL[1])

# Strap each rail with Metal2, kept back from the drain strips
for low, high in ((VSSL_RAIL[0], VSSL_RAIL[1] - 0.3), (VDD_RAIL[0] + 0.3, VDD_RAIL[1])):
    rect("Metal2", 0, low, right_edge, high)
    middle = (low + high) / 2
    for i in range(int((right_edge - 8.0) / 2.0) + 1):
        for y in (middle - 1.0, middle + 1.0):
            rect("Via1", 4.0 + 2.0 * i, y - VIA / 2, 4.0 + 2.0 * i + VIA, y + VIA / 2)
rect("ThickGateOx", first - 0.62, N_ROW - 0.52, last + 0.62, P_ROW + P_FINGER_W + 0.62)
ntap = pcell("ntap1", w=f"{last - first:.2f}u", l="1.0u")
place(ntap, first, (VDD_RAIL[0] + VDD_RAIL[1]) / 2 - 0.5)
rect("NWell", first - 0.62, P_ROW - 0.62, last + 0.62, VDD_RAIL[1] + 0.3)

# Bottom plate of the first MIM out to the input pin
first_cap = stages[0]["cap"]
rect("Metal5", 0, CAP_ROW - 0.6, first_cap[0], CAP_ROW + 4.0)

# Both chains, the LON one mirrored below the axis
place(half, 0, 0, cell=top)
top.insert(db.DCellInstArray(half.cell_index(), db.DCplxTrans(1.0, 0.0, True, 0, 0)))
for lim, lo, sign in CHAINS:
    def rows(a, b):
        return sorted((sign * a, sign * b))
    label("Metal5", lim, 0, rows(CAP_ROW - 0.6, CAP_ROW + 4.0)[0], 1.0, rows(CAP_ROW - 0.6, CAP_ROW + 4.0)[1])
    label("Metal2", lo, right_edge - 1.0, rows(*OUT_BAR)[0], right_edge, rows(*OUT_BAR)[1])
    label("Metal1", "VDD", 0, rows(*VDD_RAIL)[0], 1.0, rows(*VDD_RAIL)[1])

# Substrate tap on the axis, rails joined at both ends
tap = pcell("ptap1", w=f"{right_edge - 2 * EDGE:.2f}u", l="1.0u")
place(tap, EDGE, -0.5, cell=top)
label("Metal1", "VSS", EDGE + 0.3, -0.4, EDGE + 1.2, 0.4)
label("Metal1", "VSSL", 0, VSSL_RAIL[0], 1.0, VSSL_RAIL[1])
for xs in (1.0, right_edge - 1.0):
    rect("Metal2", xs - 0.4, -VSSL_RAIL[1], xs + 0.4, VSSL_RAIL[1], cell=top)
    for sign in (1, -1):
        stack("Metal1", "Metal2", xs, sign * (VSSL_RAIL[0] + VSSL_RAIL[1]) / 2, cell=top)
    xd = xs + (1.0 if xs < right_edge / 2 else -1.0)
    rect("Metal3", xd - 0.4, -VDD_RAIL[1], xd + 0.4, VDD_RAIL[1], cell=top)
    for sign in (1, -1):
        stack("Metal1", "Metal3", xd, sign * (VDD_RAIL[0] + VDD_RAIL[1]) / 2, cell=top)

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lo_chain.gds"
os.makedirs(os.path.dirname(out), exist_ok=True)
layout.write(out)
bbox = top.dbbox()
print(f"lo_chain: {bbox.width():.1f} x {bbox.height():.1f} um, {out}")
