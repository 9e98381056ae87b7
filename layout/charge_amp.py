#!/usr/bin/env python3
"""Layout of the charge amplifier core with CI and R, written to build/gds/charge_amp.gds."""
import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [os.path.join(KLAYOUT, "python"), os.path.join(KLAYOUT, "python/pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {"GatPoly": "Cont", "Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
# cut size, space, enclosure by the metals on both sides
CUT_RULES = {"Cont": (0.16, 0.18, 0.07), "Via1": (0.19, 0.22, 0.06), "Via2": (0.19, 0.22, 0.06),
             "Via3": (0.19, 0.22, 0.06), "Via4": (0.19, 0.22, 0.06), "TopVia1": (0.42, 0.42, 0.42)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("charge_amp")
pcells = {}


def layer(name):
    return layout.layer(*LAYERS[name])


def rect(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(device, x, y, flip=False, **params):
    key = (device, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(device, "SG13_dev", params)
    top.insert(pya.DCellInstArray(pcells[key].cell_index(), pya.DTrans(0, flip, pya.DVector(x, y))))
    return pcells[key]


def cuts(cut, x1, y1, x2, y2):
    size, space, margin = CUT_RULES[cut]
    columns = max(1, int((x2 - x1 - 2 * margin + space) // (size + space)))
    rows = max(1, int((y2 - y1 - 2 * margin + space) // (size + space)))
    if columns > 3 and rows > 3:
        space = max(space, 0.29 if cut != "Cont" else 0.2)
        columns = max(1, int((x2 - x1 - 2 * margin + space) // (size + space)))
        rows = max(1, int((y2 - y1 - 2 * margin + space) // (size + space)))
    left = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    bottom = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * (size + space), bottom + j * (size + space)
            rect(cut, x, y, x + size, y + size)


def via(x1, y1, x2, y2, lower, upper):
    """Metal on every level from lower to upper over the box, and the cuts between."""
    levels = STACK[STACK.index(lower):STACK.index(upper) + 1]
    for level in levels:
        if level != "GatPoly":
            rect(level, x1, y1, x2, y2)
    for level in levels[:-1]:
        cuts(CUTS[level], x1, y1, x2, y2)


def label(net, metal, x, y):
    top.shapes(layout.layer(*TEXT[metal])).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))


def mos(device, x, y, w, l, ng, flip=False, tie=""):
    """A MOS PCell at the lower left corner of its diffusion, with a drain bar below it and a
    source bar and gate bar above it (mirrored if flip). tie="source" puts every column on the
    source bar, as for a MOS capacitor, and tie="all" the gate too, as for a dummy."""
    finger = w / ng
    pitch = l + 0.38  # column pitch of the kit's PCell
    if flip:
        y += finger
    place(device, x, y, flip, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
    transform = pya.DTrans(0, flip, pya.DVector(x, y))

    def put(name, x1, y1, x2, y2):
        box = pya.DBox(x1, y1, x2, y2).transformed(transform)
        top.shapes(layer(name)).insert(box)
        return box

    columns = [0.15 + i * pitch for i in range(ng + 1)]
    gates = [0.34 + i * pitch for i in range(ng)]
    left, right = columns[0] - 0.08, columns[-1] + 0.08
    bars = {}

    # source and drain columns out to their bars
    for i, cx in enumerate(columns):
        if i % 2 == 0 or tie:
            put("Metal1", cx - 0.08, finger, cx + 0.08, finger + 0.85)
        else:
            put("Metal1", cx - 0.08, -0.85, cx + 0.08, 0)
    bars["source"] = put("Metal1", left, finger + 0.25, right, finger + 0.85)
    if not tie:
        bars["drain"] = put("Metal1", left, -0.85, right, -0.25)

    # gate fingers up to a poly bar with contacts
    for gx in gates:
        put("GatPoly", gx, finger, gx + l, finger + 1.55)
    poly = put("GatPoly", gates[0], finger + 1.15, gates[-1] + l, finger + 1.55)
    cuts("Cont", poly.left, poly.bottom, poly.right, poly.top)
    bars["gate"] = put("Metal1", gates[0], finger + 1.15, gates[-1] + l, finger + 1.75)
    if tie == "all":
        put("Metal1", left, finger + 0.85, gates[0] + 0.3, finger + 1.15)
    return bars


def resistor(device, x, y, w, l):
    """A straight poly resistor; returns its bottom and top contact heads."""
    cell = place(device, x, y, w=f"{w:g}u", l=f"{l:g}u", b="0")
    heads = sorted((shape.dbbox().moved(pya.DVector(x, y)) for shape in cell.shapes(layer("Metal1")).each()),
                   key=lambda box: box.bottom)
    return heads[0], heads[-1]


# ---------------------------------------------------------------- devices

# input pair, ABBA with dummies, gates down toward the summing node
pair = {}
x = 3.0
for name, ng in [("dummy_left", 2), ("XM1A", 40), ("XM2A", 40), ("XM2B", 40), ("XM1B", 40), ("dummy_right", 2)]:
    pair[name] = mos("pmos", x, 6.0, 5.0 * ng, 0.3, ng, flip=True, tie="all" if name.startswith("dummy") else "")
    x += ng * 0.68 + 1.3
CENTER = (pair["XM2A"]["source"].right + pair["XM2B"]["source"].left) / 2

# mirror load on the same centre line, drains down toward the pair
mirror = {}
x = CENTER - 14.68
for name in ["dummy_left", "XM3_1", "XM4_1", "XM4_2", "XM3_2", "dummy_right"]:
    mirror[name] = mos("nmos", x, 17.0, 10.0, 1.5, 2, tie="all" if name.startswith("dummy") else "")
    x += 5.06

# second stage NMOS, drains up toward XM6
m5 = mos("nmos", 80.0, 17.0, 50.0, 1.0, 10, flip=True)

# vdd well: XM6, then XM7 beside the tail filter capacitor, then the load filter capacitor
m6 = [mos("pmos", 3.0 + i * 45.3, 30.5, 250.0, 0.5, 50) for i in range(2)]
m7 = [mos("pmos", 3.0 + i * 36.5, 39.5, 200.0, 0.5, 40) for i in range(2)]
ctail = [mos("pmos", 77.0 + i * 33.6, 39.5, 60.0, 5.0, 6, tie="source") for i in range(2)]
cload = [mos("pmos", 3.0 + i * 63.6, 54.5, 60.0, 10.0, 6, tie="source") for i in range(2)]
cload += [mos("pmos", 3.0 + i * 63.6, 68.3, 60.0, 10.0, 6, flip=True, tie="source") for i in range(2)]

# resistors
rtail = resistor("rhigh", 150.0, 3.0, 0.5, 84.0)
rload = resistor("rhigh", 151.5, 6.0, 0.5, 22.0)
chain = [resistor("rhigh", 153.0 + 1.5 * i, 6.0, 0.5, 77.13) for i in range(8)]
rz = resistor("rppd", 100.0, 17.0, 2.0, 4.0)

# capacitors
CI_X, CI_Y = 168.0, 6.0
place("cmim", CI_X, CI_Y, w="18.2u", l="18.2u")
CC_X, CC_Y = 168.0, 32.0
place("cmim", CC_X, CC_Y, w="25.8u", l="25.8u")

# taps and wells
place("ntap1", 1.0, 1.0, w="122.8u", l="1u")
place("ptap1", 43.0, 25.0, w="61u", l="1u")
for y in (27.5, 52.5, 79.5):
    place("ntap1", 1.0, y, w="144.6u", l="1u")
rect("NWell", 0.5, 0.5, 124.3, 13.2)
rect("NWell", 0.5, 27.0, 146.1, 81.0)

# ---------------------------------------------------------------- wiring


def span(devices, bar):
    boxes = [device[bar] for device in devices]
    return pya.DBox(min(b.left for b in boxes), boxes[0].bottom, max(b.right for b in boxes), boxes[0].top)


def fill(box, metal="Metal1"):
    rect(metal, box.left, box.bottom, box.right, box.top)


# tail: pair sources and the pair's well tap, XM7 drains
rail = pair["XM1A"]["source"]
rect("Metal1", 1.1, rail.bottom, 123.7, rail.top)
rect("Metal1", 1.1, 1.1, 2.1, rail.top)
rect("Metal1", 122.7, 1.1, 123.7, rail.top)
fill(span(m7, "drain"))
rect("Metal4", CENTER - 0.4, rail.bottom, CENTER + 0.4, 39.25)
via(CENTER - 0.4, rail.bottom, CENTER + 0.4, rail.top, "Metal1", "Metal4")
via(CENTER - 0.4, 38.65, CENTER + 0.4, 39.25, "Metal1", "Metal4")

# sense: outer gates of the pair, on to R0 and CI
gate = pair["XM1A"]["gate"]
rect("Metal2", gate.left, gate.bottom, 165.6, gate.top)
for name in ("XM1A", "XM1B"):
    bar = pair[name]["gate"]
    via(bar.left, bar.bottom, bar.right, bar.top, "Metal1", "Metal2")
label("sense", "Metal2", 140.0, gate.center().y)

# vcm: inner gates, down to the lower edge
fill(span([pair["XM2A"], pair["XM2B"]], "gate"))
rect("Metal1", CENTER - 0.65, 2.3, CENTER + 0.65, gate.bottom)
via(CENTER - 0.65, 2.35, CENTER + 0.65, 3.35, "Metal1", "Metal3")
rect("Metal3", CENTER - 0.5, 0.0, CENTER + 0.5, 3.35)
label("vcm", "Metal3", CENTER, 0.5)

# mirror: outer drains of the pair, XM3 drains and all four mirror gates
drain = pair["XM1A"]["drain"]
rect("Metal2", drain.left, drain.bottom, pair["XM1B"]["drain"].right, drain.top)
for name in ("XM1A", "XM1B"):
    bar = pair[name]["drain"]
    via(bar.left, bar.bottom, bar.right, bar.top, "Metal1", "Metal2")
fill(span([mirror["XM3_1"], mirror["XM4_1"], mirror["XM4_2"], mirror["XM3_2"]], "gate"))
for name in ("XM3_1", "XM3_2"):
    x = mirror[name]["drain"].center().x
    via(x - 0.5, drain.bottom, x + 0.5, drain.top, "Metal2", "Metal3")
    rect("Metal3", x - 0.5, drain.bottom, x + 0.5, 23.75)
    via(x - 0.5, 16.15, x + 0.5, 16.75, "Metal1", "Metal3")
    via(x - 0.5, 23.15, x + 0.5, 23.75, "Metal1", "Metal3")

# stage1: inner drains of the pair, XM4 drains, XM5 gate and Rz
fill(span([pair["XM2A"], pair["XM2B"]], "drain"))
fill(span([mirror["XM4_1"], mirror["XM4_2"]], "drain"))
rect("Metal2", CENTER - 0.5, 12.5, 101.5, 13.3)
via(CENTER - 0.5, 12.5, CENTER + 0.5, 13.3, "Metal2", "Metal3")
rect("Metal3", CENTER - 0.5, 12.5, CENTER + 0.5, 16.75)
via(CENTER - 0.5, 16.15, CENTER + 0.5, 16.75, "Metal1", "Metal3")
rect("Metal1", 84.5, drain.top, 85.9, 13.4)
via(84.5, 12.5, 85.9, 13.4, "Metal1", "Metal3")
rect("Metal3", 84.5, 12.5, 85.9, 15.85)
via(84.5, 15.25, 85.9, 15.85, "Metal1", "Metal3")
rect("Metal1", 100.5, 12.5, 101.5, rz[0].top)
via(100.5, 12.5, 101.5, 13.3, "Metal1", "Metal2")

# vss: NMOS sources to the substrate tap
rect("Metal1", 44.5, 22.25, 78.0, 22.85)
rect("Metal1", 44.5, 22.25, 45.5, 25.5)
rect("Metal1", 77.0, 22.25, 78.0, 25.5)
rect("Metal1", 80.07, 16.15, 96.0, 16.75)
rect("Metal1", 95.0, 16.15, 96.0, 25.5)
label("vss", "Metal1", 95.5, 20.0)

# vdd: source rails to the tap strips at both ends of the well
rect("Metal1", 1.1, 27.6, 2.1, 80.4)
rect("Metal1", 144.6, 27.6, 145.6, 80.4)
for y1, y2, x1, x2 in [(35.75, 36.35, 1.1, 145.6), (44.75, 45.35, 1.1, 74.93), (49.75, 50.35, 77.07, 145.6),
                       (64.75, 65.35, 1.1, 145.6), (67.45, 68.05, 1.1, 145.6)]:
    rect("Metal1", x1, y1, x2, y2)
label("vdd", "Metal1", 1.6, 60.0)

# out: XM5 and XM6 drains, the bottom plate of Cc and the port
fill(span(m6, "drain"))
rect("Metal4", 81.0, 28.6, 182.0, 29.6)
for x in (81.0, 85.0, 89.0):
    rect("Metal3", x, 22.25, x + 1.2, 30.25)
    via(x, 22.25, x + 1.2, 22.85, "Metal1", "Metal3")
    via(x, 29.65, x + 1.2, 30.25, "Metal1", "Metal3")
    via(x, 28.6, x + 1.2, 29.6, "Metal3", "Metal4")
via(180.0, 28.6, 182.0, 29.6, "Metal4", "Metal5")
rect("Metal5", 180.0, 28.6, 182.0, CC_Y)
label("out", "Metal4", 181.0, 29.1)

# comp: Rz to the top plate of Cc, entering clear of the MIM corner
rect("Metal1", 100.5, rz[1].bottom, 101.5, 22.0)
via(100.5, 21.2, 101.5, 22.0, "Metal1", "Metal4")
rect("Metal4", 100.5, 21.2, 101.5, 27.2)
rect("Metal4", 100.5, 26.2, 171.64, 27.2)
via(170.0, 26.2, 171.64, 27.84, "Metal4", "TopMetal1")
rect("TopMetal1", 170.0, 26.2, 171.64, CC_Y + 0.5)

# tail_gate: XM7 gates, Ctail gates and Rtail
fill(span(m7, "gate"))
fill(span(ctail, "gate"))
rect("Metal1", 74.0, 45.65, 76.2, 46.25)
rect("Metal1", 75.6, 45.65, 76.2, 51.25)
rect("Metal1", 75.6, 50.65, 77.6, 51.25)
via(141.5, 50.65, 142.8, 51.25, "Metal1", "Metal2")
rect("Metal2", 141.5, 50.65, 149.6, 51.25)
via(148.6, 50.65, 149.6, 51.25, "Metal2", "Metal3")
rect("Metal3", 148.6, 50.65, 149.6, 88.4)
rect("Metal1", rtail[1].left, rtail[1].bottom, rtail[1].right, 88.4)
via(149.8, 87.6, 150.7, 88.4, "Metal1", "Metal3")
rect("Metal3", 148.6, 87.6, 150.7, 88.4)

# load_gate: XM6 gates, Cload gates and Rload
fill(span(m6, "gate"))
rect("Metal1", 3.34, 65.65, 128.84, 67.15)
via(89.5, 36.65, 90.7, 37.25, "Metal1", "Metal3")
rect("Metal3", 89.5, 36.65, 90.7, 67.15)
via(89.5, 65.65, 90.7, 67.15, "Metal1", "Metal3")
via(127.5, 65.65, 128.8, 67.15, "Metal1", "Metal3")
rect("Metal3", 127.5, 65.9, 148.2, 66.9)
rect("Metal3", 147.2, 28.6, 148.2, 66.9)
rect("Metal1", rload[1].left, rload[1].bottom, rload[1].right, 29.4)
via(151.3, 28.6, 152.2, 29.4, "Metal1", "Metal3")
rect("Metal3", 147.2, 28.6, 152.2, 29.4)

# pbias: lower ends of both filter resistors
rect("Metal1", rload[0].left, 2.0, rload[0].right, rload[0].top)
rect("Metal1", rtail[0].left, 2.0, rload[0].right, rtail[0].top)
label("pbias", "Metal1", 151.0, 2.4)

# R chain in series, sense at R0 and fb at R7, both at the lower end
for i in range(7):
    end = 1 if i % 2 == 0 else 0
    a, b = chain[i][end], chain[i + 1][end]
    rect("Metal1", a.left, a.bottom, b.right, a.top)
r0, r7 = chain[0][0], chain[7][0]
rect("Metal1", r0.left, gate.bottom, r0.right, r0.top)
via(r0.left - 0.02, gate.bottom, r0.right + 0.02, gate.top, "Metal1", "Metal2")
rect("Metal1", r7.left, 2.0, r7.right, r7.top)
via(163.3, 2.0, 164.3, 3.2, "Metal1", "Metal5")

# fb: bottom plate of CI
rect("Metal5", 163.3, 2.0, 168.0, 3.2)
rect("Metal5", 167.4, 2.0, 168.0, CI_Y)
label("fb", "Metal5", 165.5, 2.6)

# sense: top plate of CI, entering clear of the MIM corners
rect("Metal2", 164.6, gate.bottom, 165.6, 11.64)
via(164.6, 10.0, 166.24, 11.64, "Metal2", "TopMetal1")
rect("TopMetal1", 164.6, 10.0, CI_X + 1.0, 11.64)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/charge_amp.gds")
