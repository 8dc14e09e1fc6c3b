# Draws the CCNF core (circuit/vco_core.sp) from IHP's PCells into build/layout/vco_core.gds
import os

import pya

# device sizes, as in circuit/vco_core.sp
Q1_NX = 8
Q2_NX = 1
Q3_NX = 4
C1_SIDE = 23
C2_SIDE = 37.4
CB_SIDE = 51.6
CF_SIDE = 11.5
CQ_SIDE = 36.5
PB_W, PB_L, PB_NG = 45, 1, 9
PF_W, PF_L, PF_NG = 10, 1, 2
R2_W, R2_L = 1, 3.6
RQ_W, RQ_L = 1, 3.6
RCT_W, RCT_L = 20, 3.7

OUTPUT = globals().get("out", "build/layout/vco_core.gds")

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "M1": 8, "M2": 10, "Via1": 19, "Via2": 29, "M3": 30,
    "NWell": 31, "Via3": 49, "M4": 50, "Via4": 66, "M5": 67, "TV1": 125, "TM1": 126,
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TV1"]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("vco_core")


def layer(name, datatype=0):
    return layout.layer(LAYERS[name], datatype)


def snap(value):
    return round(value / 0.005) * 0.005


# drawing on both sides: the N side is drawn at x > 0, the P side is its mirror image
def box(name, x1, y1, x2, y2, both=True):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    for sign in (1, -1) if both else (1,):
        xa, xb = sorted((sign * x1, sign * x2))
        top.shapes(layer(name)).insert(pya.DBox(xa, min(y1, y2), xb, max(y1, y2)))


def label(name, texts, x, y):
    """texts is one name for a centre port, or (P side, N side)."""
    if isinstance(texts, str):
        top.shapes(layer(name, 25)).insert(pya.DText(texts, pya.DTrans(pya.DVector(x, y))))
        return
    top.shapes(layer(name, 25)).insert(pya.DText(texts[0], pya.DTrans(pya.DVector(-x, y))))
    top.shapes(layer(name, 25)).insert(pya.DText(texts[1], pya.DTrans(pya.DVector(x, y))))


pcells = {}


def device(name, params, x, y, both=True):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    cell = pcells[key]
    place = pya.DTrans(pya.DVector(x, y))
    top.insert(pya.DCellInstArray(cell.cell_index(), place))
    if both:
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M90) * place))
    return cell


def shapes_of(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer(name)))
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()),
                  key=lambda b: (b.left, b.bottom))


def vias(name, x1, y1, x2, y2, both=True):
    size, space, margin = (0.42, 0.42, 0.42) if name == "TV1" else (0.19, 0.29, 0.06)
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2 - (nx - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            xa = snap(x0 + i * pitch)
            ya = snap(y0 + j * pitch)
            box(name, xa, ya, xa + size, ya + size, both)


def stack(x1, y1, x2, y2, bottom, upper, both=True):
    """Metal on every layer from bottom to upper over one rectangle, with via arrays between."""
    first, last = METALS.index(bottom), METALS.index(upper)
    for index in range(first, last + 1):
        box(METALS[index], x1, y1, x2, y2, both)
    for index in range(first, last):
        vias(VIAS[index], x1, y1, x2, y2, both)


def um(value):
    return "%gu" % value


def cap(side, x, y):
    """A cap_cmim whose Metal5 plate has its lower left corner at (x, y); returns the plate's size."""
    device("cmim", {"w": um(side), "l": um(side)}, x + 0.6, y + 0.6)
    return side + 1.2


def npn(nx, x, y):
    cell = device("npn13G2", {"Nx": nx}, x, y)
    metal1 = shapes_of(cell, "M1")
    base = min(metal1, key=lambda b: b.bottom)
    collector = max(metal1, key=lambda b: b.top)
    emitter = shapes_of(cell, "M2")[0]
    shift = pya.DVector(x, y)
    return base.moved(shift), collector.moved(shift), emitter.moved(shift), cell.dbbox().moved(shift)


def pmos(w, l, ng, x, y):
    cell = device("pmosHV", {"w": um(w), "l": um(l), "ng": ng}, x, y)
    shift = pya.DVector(x, y)
    strips = [b.moved(shift) for b in shapes_of(cell, "M1")]
    fingers = [b.moved(shift) for b in shapes_of(cell, "GatPoly")]
    return strips, fingers, shapes_of(cell, "Activ")[0].moved(shift)


def resistor(w, l, x, y, both=True):
    device("rppd", {"w": um(w), "l": um(l), "b": 0}, x, y, both=both)
    return (x + 0.02, y - 0.43, x + w - 0.02, y - 0.13), (x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43)


def ptap(x, y, both=True):
    device("ptap1", {"w": "1u", "l": "1u"}, x, y, both=both)


# floorplan
XI = 3.0
CB_SIZE = CB_SIDE + 1.2
YN = CB_SIZE + 7.0
YP = YN - 2.3
YT = YN + 6.6

# base cap CB, bottom of the inner column
cap(CB_SIDE, XI, 0)

# pMOS pair in one well: gate feed PB (B) and level-shift feed PF (LS)
xp = XI + 2.6
pb_strips, pb_fingers, pb_active = pmos(PB_W, PB_L, PB_NG, xp, YP)
xf = pb_active.right + 1.0
pf_strips, pf_fingers, pf_active = pmos(PF_W, PF_L, PF_NG, xf, YP)
device("ntap1", {"w": "1u", "l": "1u"}, xp - 2.0, YP + 2.0)
box("NWell", xp - 2.24, YP - 0.62, xp, YP + 5.62)
box("M1", xp - 1.92, YP - 1.0, xp - 1.08, YP + 2.5)

# sources to VDDA, gates to PB
box("M1", -0.5, YP - 1.0, pf_strips[-1].right, YP - 0.6)
box("M1", -0.5, YP + 5.27, pf_active.right, YP + 5.53)
for strips in (pb_strips, pf_strips):
    for source in strips[0::2]:
        box("M1", source.left, YP - 0.6, source.right, source.bottom + 0.1)
for fingers in (pb_fingers, pf_fingers):
    box("GatPoly", fingers[0].left, YP + 5.18, fingers[-1].right, YP + 5.62)
    for finger in fingers:
        middle = finger.center().x
        box("Cont", middle - 0.08, YP + 5.32, middle + 0.08, YP + 5.48)


def drain_bar(strips):
    for drain in strips[1::2]:
        middle = drain.center().x
        box("M1", middle - 0.145, YP + 2.3, middle + 0.145, YP + 2.7)
        box("Via1", middle - 0.095, YP + 2.405, middle + 0.095, YP + 2.595)
    drains = strips[1::2]
    box("M2", drains[0].center().x - 0.25, YP + 2.25, drains[-1].center().x + 0.25, YP + 2.75)


drain_bar(pb_strips)
drain_bar(pf_strips)

# level shift Q3 (C tied to B), then loop amplifier Q2
o3 = pf_active.right + 0.62 + 1.6 + 3.35
q3_base, q3_collector, q3_emitter, q3_box = npn(Q3_NX, o3, YN)
box("M1", o3 - 1.6, q3_base.bottom, o3 - 1.3, q3_collector.top)
box("M1", o3 - 1.6, q3_collector.bottom, q3_collector.left + 0.1, q3_collector.top)
box("M1", o3 - 1.6, q3_base.bottom, q3_base.left + 0.1, q3_base.top)
box("Via1", o3 - 1.545, YP + 2.405, o3 - 1.355, YP + 2.595)
box("M2", pf_strips[1].center().x, YP + 2.25, o3 - 1.25, YP + 2.75)
label("M2", ("LSP", "LSN"), o3 - 2.0, YP + 2.5)

o2 = q3_box.right + 0.6 + 3.35
q2_base, q2_collector, q2_emitter, q2_box = npn(Q2_NX, o2, YN)

# R2 from Q2's emitter to VSS, RQ from E to EQ
r2x = q2_box.right + 0.8
r2_low, r2_high = resistor(R2_W, R2_L, r2x, YN - 1.8)
rqx = r2x + R2_W + 2.2
rq_low, rq_high = resistor(RQ_W, RQ_L, rqx, YN - 1.8)
cluster_end = rqx + RQ_W + 0.5

box("M2", q2_emitter.right - 0.1, q2_emitter.bottom, r2_high[2], q2_emitter.top)
box("M2", r2_high[0], q2_emitter.bottom, r2_high[2], r2_high[3] + 0.37)
box("M1", r2_high[0], r2_high[1], r2_high[2], r2_high[3] + 0.37)
vias("Via1", r2_high[0], r2_high[1], r2_high[2], r2_high[3] + 0.37)

# substrate ties and VSS under the npn pair, down to CB's plate
vss_bottom, vss_top = YN - 5.0, YN - 4.0
box("M1", q3_box.left, vss_bottom, cluster_end + 1.0, vss_top)
for x in (q3_box.left + 0.5, o3 + (Q3_NX - 1) * 1.85 / 2 - 0.5, o2 - 0.5, rqx, cluster_end):
    ptap(x, vss_bottom)
box("M1", r2_low[0], vss_top - 0.1, r2_low[2], r2_low[3])
for x in (q3_box.left + 2.5, o2 + 1.5):
    stack(x, vss_bottom, x + 1.0, vss_top, "M1", "M5")
    box("M5", x, CB_SIZE - 0.3, x + 1.0, vss_top)

# EQ: Q3's emitter to RQ and on to CQ, on Metal3
eq_x = q3_emitter.right + 0.6
box("M2", q3_emitter.right - 0.1, q3_emitter.bottom, eq_x + 0.7, q3_emitter.top)
stack(eq_x, YN - 0.5, eq_x + 0.7, YN + 0.5, "M2", "M3")
box("M1", rq_high[0], rq_high[1], rq_high[2], rq_high[3] + 0.37)
stack(rq_high[0], rq_high[1], rq_high[2], rq_high[3] + 0.37, "M1", "M3")
box("M3", rq_high[0], YN - 0.4, rq_high[2], rq_high[3] + 0.37)

# E end of RQ, up to C1's plate on Metal5
box("M1", rq_low[0], rq_low[1] - 0.37, rq_low[2], rq_low[3])
stack(rq_low[0], rq_low[1] - 0.37, rq_low[2], rq_low[3], "M1", "M5")

# LF: Q2's base out on Metal4
box("M1", o2 - 0.3, YN - 3.45, o2 + 0.3, q2_base.top)
stack(o2 - 0.3, YN - 3.45, o2 + 0.3, YN - 2.95, "M1", "M4")

# B: the PB drains and Q2's collector on Metal3, up to Q1 and CB on TopMetal1
b_stub = pb_strips[5].center().x
box("M2", b_stub - 0.25, YP + 2.25, b_stub + 0.25, YN + 5.15)
box("Via2", b_stub - 0.095, YN + 4.805, b_stub + 0.095, YN + 4.995)
box("M1", o2 - 0.3, q2_collector.bottom, o2 + 0.3, YN + 5.15)
stack(o2 - 0.35, YN + 4.65, o2 + 0.35, YN + 5.15, "M1", "M3")

# oscillator transistor Q1
oq = XI + 3.35 + 0.7
yq = YT + 3.5
q1_base, q1_collector, q1_emitter, q1_box = npn(Q1_NX, oq, yq)
b_left, b_right = oq + 1.0, oq + 5.0
box("M3", b_left + 1.2, YN + 4.7, o2 + 0.35, YN + 5.1)
stack(b_left + 1.2, YN + 4.08, b_left + 2.84, YN + 5.72, "M3", "TM1")
for x in (b_left + 0.6, b_right - 1.2):
    box("M1", x, yq - 3.4, x + 0.6, q1_base.top)
stack(b_left, yq - 3.4, b_right, yq - 1.76, "M1", "TM1")
box("TM1", b_left, CB_SIZE - 1.7, b_right, yq - 1.76)

# C: collector up to TopMetal1, over to C1's top plate and out to the tank port
c_left, c_right = q1_collector.left + 0.4, q1_collector.right - 0.4
box("M1", q1_collector.left, q1_collector.bottom, q1_collector.right, yq + 3.54)
stack(c_left, yq + 1.9, c_right, yq + 3.54, "M1", "TM1")
c1_x = q1_box.right + 1.6
C1_SIZE = cap(C1_SIDE, c1_x, YT)
box("TM1", c_left, yq + 1.9, c1_x + 2.0, yq + 6.0)

# E: emitter bar out to C1's bottom plate
e_x = q1_emitter.right + 0.1
box("M2", q1_emitter.right - 0.1, q1_emitter.bottom, e_x + 3.0, q1_emitter.top)
stack(e_x, q1_emitter.bottom, e_x + 3.0, q1_emitter.top, "M2", "M5")
box("M5", e_x, q1_emitter.bottom, c1_x + 0.3, q1_emitter.top)

# outer column: CF, CQ, C2 from the bottom
inner_end = max(XI + CB_SIZE, c1_x + C1_SIZE, cluster_end + 1.0)
XO = inner_end + 6.0
CF_SIZE = cap(CF_SIDE, XO, 0)
cq_y = CF_SIZE + 4.0
CQ_SIZE = cap(CQ_SIDE, XO, cq_y)
c2_y = max(cq_y + CQ_SIZE + 4.0, YT + C1_SIZE - (C2_SIDE + 1.2))
C2_SIZE = cap(C2_SIDE, XO, c2_y)
y_top = max(YT + C1_SIZE, c2_y + C2_SIZE)

# VSS: the plates of CF, CQ and C2 joined on Metal5
box("M5", XO + 7.0, CF_SIZE - 0.3, XO + 12.0, cq_y + 0.3)
box("M5", XO + 20.0, cq_y + CQ_SIZE - 0.3, XO + 30.0, c2_y + 0.3)

# E: C1's bottom plate to C2's top plate, and RQ's strap into it
link_bottom, link_top = YT, YT + C1_SIZE - 4.0
box("M5", c1_x + C1_SIZE - 0.3, link_bottom, XO - 2.7, link_top)
vias("TV1", XO - 5.0, link_bottom + 4.0, XO - 2.7, link_top)
box("TM1", XO - 5.0, link_bottom + 4.0, XO + 2.0, link_top)
box("M5", rq_low[0], rq_low[1] - 0.37, rq_low[2], link_bottom + 1.0)

# EQ on to CQ's top plate, through the gap under C2
eq_gap = (cq_y + CQ_SIZE + c2_y) / 2
eq_col = XO + 8.0
box("M3", eq_x, YN - 0.4, eq_col + 0.4, YN + 0.4)
box("M3", eq_col - 0.4, min(eq_gap, YN - 0.4), eq_col + 0.4, max(eq_gap, YN + 0.4))
stack(eq_col - 0.82, eq_gap - 0.82, eq_col + 0.82, eq_gap + 0.82, "M3", "TM1")
box("TM1", eq_col - 0.82, cq_y + CQ_SIZE - 2.0, eq_col + 0.82, eq_gap + 0.82)

# LF on to CF's top plate, through the gap under CQ
lf_gap = CF_SIZE + 2.0
lf_col = XO + 3.0
box("M4", o2 - 0.3, YN - 3.45, lf_col + 0.4, YN - 2.95)
box("M4", lf_col - 0.4, lf_gap, lf_col + 0.4, YN - 2.95)
stack(lf_col - 0.82, lf_gap - 0.82, lf_col + 0.82, lf_gap + 0.82, "M4", "TM1")
box("TM1", lf_col - 0.82, CF_SIZE - 2.0, lf_col + 0.82, lf_gap + 0.82)
label("M4", ("LFP", "LFN"), XO - 2.0, YN - 3.2)

# ports at the top edge: tank on C, tail on E
box("TM1", oq - 0.5, yq + 1.9, oq + 5.5, y_top + 3.0)
label("TM1", ("TP", "TN"), oq + 2.5, y_top + 2.0)
box("TM1", XO + 4.0, c2_y + C2_SIZE - 3.0, XO + 10.0, y_top + 3.0)
label("TM1", ("EP", "EN"), XO + 7.0, y_top + 2.0)

# centre: VSS bar under the caps, centre-tap resistor, VDDA trunk
x_end = XO + max(C2_SIZE, CQ_SIZE, CF_SIZE)
box("M5", -x_end, -2.0, x_end, 0.3, both=False)
label("M5", "VSS", 0, -1.0)
yr = -2.2 - RCT_L
rct_low, rct_high = resistor(RCT_W, RCT_L, -RCT_W / 2, yr, both=False)
label("M1", "CT", 0, (rct_low[1] + rct_low[3]) / 2)
stack(-0.6, rct_high[1], 0.6, rct_high[3] + 0.5, "M1", "M3", both=False)
box("M3", -1.0, rct_high[1], 1.0, YP - 0.6, both=False)
stack(-0.6, YP - 1.0, 0.6, YP - 0.6, "M1", "M3", both=False)
label("M3", "VDDA", 0, YP / 2)
label("M1", "PB", 0, YP + 5.4)

# tie between the two Q1, on a Metal4 spine down to the VSS bar
ptap(-0.5, yq - 0.5, both=False)
stack(-0.4, yq - 0.4, 0.4, yq + 0.4, "M1", "M4", both=False)
box("M4", -0.5, -1.6, 0.5, yq + 0.4, both=False)
stack(-0.5, -1.6, 0.5, -0.4, "M4", "M5", both=False)

top.flatten(-1, True)
os.makedirs(os.path.dirname(os.path.abspath(OUTPUT)), exist_ok=True)
layout.write(OUTPUT)
print("wrote %s: %.1f x %.1f um" % (OUTPUT, top.dbbox().width(), top.dbbox().height()))
