#!/usr/bin/env python3
"""Layout of the Sallen-Key low-pass and its follower, written to build/gds/lowpass.gds."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, mos_width, span  # noqa: E402

cell = Drawing("lowpass")
rect, fill, place, via, label = cell.rect, cell.fill, cell.place, cell.via, cell.label
mos, resistor = cell.mos, cell.resistor


def gate_pad(device):
    """A 0.6 um landing on the gate bar of a 0.13 um device, for the via stack of its en wiring."""
    bar = device["gate"]
    x = bar.center().x
    box = (x - 0.3, bar.bottom, x + 0.3, bar.top)
    rect("GatPoly", *box)
    rect("Metal1", *box)
    return box


# ---------------------------------------------------------------- devices

# capacitor array, C2 on the diagonal so that both capacitors have the same
# centre and the same number of outer edges
AX, AY = 40.0, 42.0
UNIT, PITCH = 50.0, 56.0
# A is a C1 unit (mid over fb), B a C2 unit (inp over vss)
PATTERN = ["BAA",  # row 0, bottom
           "ABA",
           "AAB"]
for row in range(3):
    for column in range(3):
        place("cmim", AX + column * PITCH, AY + row * PITCH, w="50u", l="50u")

# R1 and R2 interleaved ABBAABBA between dummies; units from left to right
RX, RY = 4.0, 60.0
R_UNITS = ["dummy", "R1A", "R2D", "R2C", "R1B", "R1C", "R2B", "R2A", "R1D", "dummy"]
rs = [resistor("rppd", RX + 2.0 * i, RY, 1.0, 93.5) for i in range(len(R_UNITS))]

# input pair, ABBA with dummies, gates up toward the array
PAIR_Y, PAIR_LEFT = 16.0, 46.16
pair = {}
x = PAIR_LEFT
for name, ng in [("dummy_left", 2), ("XM1A", 18), ("XM2A", 18), ("XM2B", 18), ("XM1B", 18), ("dummy_right", 2)]:
    pair[name] = mos("pmos", x, PAIR_Y, 10.0 * ng, 1.5, ng, tie="all" if name.startswith("dummy") else "")
    x += mos_width(1.5, ng) + 1.0
PAIR_RIGHT = x - 1.0
CENTER = (pair["XM2A"]["source"].right + pair["XM2B"]["source"].left) / 2

# mirror load under the pair's centre, drains up
NMOS_Y = 5.5
mirror = {}
x = CENTER - (4 * mos_width(6.0, 1) + 3.0) / 2
MIRROR_LEFT = x
for name in ("dummy_left", "XM3", "XM4", "dummy_right"):
    mirror[name] = mos("nmos", x, NMOS_Y, 6.0, 6.0, 1, flip=True, tie="all" if name.startswith("dummy") else "")
    x += mos_width(6.0, 1) + 1.0

# vdd well: tail source, second-stage load and the inverter's PMOS
INVERTER_X = 219.0
mt = mos("pmos", 201.0, PAIR_Y, 20.0, 0.5, 2, flip=True)
m7 = mos("pmos", 205.0, PAIR_Y, 50.0, 0.5, 5, flip=True)
men_p = mos("pmos", INVERTER_X, PAIR_Y, 1.0, 0.13, 1)

# NMOS row on the right: second stage, out clamp, inverter
m6 = mos("nmos", 205.5, NMOS_Y, 10.0, 1.0, 2, flip=True)
mclamp = mos("nmos", 212.0, NMOS_Y, 1.0, 0.5, 1, flip=True)
men_n = mos("nmos", INVERTER_X, NMOS_Y, 0.5, 0.13, 1, flip=True)

# in clamp under the resistor array
mclamp_in = mos("nmos", 6.0, NMOS_Y, 0.5, 1.0, 1, flip=True)

# Miller compensation beside the array
rz = resistor("rppd", 228.0, 15.0, 1.0, 14.0)
CC_X, CC_Y = 210.0, AY
place("cmim", CC_X, CC_Y, w="60u", l="60u")

# taps and wells
place("ptap1", 1.0, 2.0, w="230u", l="1u")
place("ntap1", PAIR_LEFT - 1.5, 30.0, w=f"{PAIR_RIGHT - PAIR_LEFT + 3.0:.2f}u", l="1u")
place("ntap1", 200.0, 11.6, w="15u", l="1u")
rect("NWell", PAIR_LEFT - 2.0, 15.0, PAIR_RIGHT + 2.0, 31.5)
rect("NWell", 199.7, 11.3, 221.0, 26.6)

# ---------------------------------------------------------------- wiring


def plate(column, row):
    """MIM corner of a unit of the array."""
    return AX + column * PITCH, AY + row * PITCH


# mid and inp: each top plate to the TopMetal1 channel of its own net next to it
# Channel k runs below row k; even channels carry inp and odd ones mid.
CHANNEL_NET = ["inp", "mid", "inp", "mid"]
INP_DROP = 88.0
CHANNEL_END = {0: INP_DROP + 2.0, 1: AX + 2 * PITCH + 30.0, 2: AX + 2 * PITCH + 30.0, 3: AX + PITCH + 30.0}
MID_X, INP_X = AX - 8.0, AX - 12.0
for k, end in CHANNEL_END.items():
    y = AY + k * PITCH - 3.0
    start = MID_X if CHANNEL_NET[k] == "mid" else INP_X
    rect("TopMetal1", start, y - 1.0, end, y + 1.0)
for row, units in enumerate(PATTERN):
    for column, unit in enumerate(units):
        x, y = plate(column, row)
        net = "mid" if unit == "A" else "inp"
        if CHANNEL_NET[row + 1] == net:
            rect("TopMetal1", x + 20.0, y + UNIT - 1.0, x + 30.0, y + PITCH - 3.0)
        else:
            rect("TopMetal1", x + 20.0, y - 3.0, x + 30.0, y + 1.0)

# mid: channels 1 and 3 down to the Metal4 spine, on to R1D and R2A
for k in (1, 3):
    y = AY + k * PITCH - 3.0
    via(MID_X, y - 1.0, MID_X + 2.0, y + 1.0, "Metal4", "TopMetal1")
rect("Metal4", MID_X, RY - 1.5, MID_X + 2.0, AY + 3 * PITCH - 2.0)
via(MID_X, RY - 1.5, MID_X + 2.0, RY - 0.9, "Metal2", "Metal4")

# inp: channels 0 and 2 on the TopMetal1 spine, on to R2D and the inner gates
rect("TopMetal1", INP_X, AY - 4.0, INP_X + 2.0, AY + 2 * PITCH - 2.0)
via(INP_X, RY - 4.1, INP_X + 2.0, RY - 2.1, "Metal3", "TopMetal1")

# fb and vss: each bottom plate to the Metal5 channel of its own net beside it
# Channel k runs left of column k; even channels carry vss and odd ones fb.
LANE_NET = ["vss", "fb", "vss", "fb"]
LANE_SPAN = {0: (2.0, AY + 3 * PITCH + 1.0), 1: (AY - 7.0, AY + 2 * PITCH + 35.0),
             2: (AY + PITCH + 15.0, AY + 3 * PITCH + 1.0), 3: (AY - 7.0, AY + PITCH + 35.0)}
for k, (bottom, top) in LANE_SPAN.items():
    x = AX + k * PITCH - 3.0
    rect("Metal5", x - 1.0, bottom, x + 1.0, top)
for row, units in enumerate(PATTERN):
    for column, unit in enumerate(units):
        x, y = plate(column, row)
        net = "fb" if unit == "A" else "vss"
        if LANE_NET[column] == net:
            rect("Metal5", x - 4.0, y + 15.0, x, y + 35.0)
        else:
            rect("Metal5", x + UNIT, y + 15.0, x + PITCH - 2.0, y + 35.0)

# vss: lanes 0 and 2 joined above the array, lane 0 down to the substrate tap
rect("Metal5", AX - 4.0, AY + 3 * PITCH - 1.0, AX + 2 * PITCH - 2.0, AY + 3 * PITCH + 1.0)
via(AX - 4.0, 2.03, AX - 2.0, 2.97, "Metal1", "Metal5")

# fb: lanes 1 and 3 joined under the array, down to the outer gates of the pair
FB_X = AX + PITCH - 4.0
rect("Metal5", FB_X, AY - 7.0, AX + 3 * PITCH - 2.0, AY - 5.0)
label("fb", "Metal5", AX + 2 * PITCH, AY - 6.0)
gate = pair["XM1A"]["gate"]
via(FB_X, AY - 7.0, FB_X + 2.0, AY - 5.0, "Metal4", "Metal5")
rect("Metal4", FB_X, gate.bottom, FB_X + 2.0, AY - 5.0)
via(FB_X, gate.bottom, FB_X + 2.0, gate.top, "Metal2", "Metal4")
rect("Metal2", gate.left, gate.bottom, pair["XM1B"]["gate"].right, gate.top)
for name in ("XM1A", "XM1B"):
    bar = pair[name]["gate"]
    via(bar.left, bar.bottom, bar.right, bar.top, "Metal1", "Metal2")

# inp: inner gates up to channel 0
inner_gate = span([pair["XM2A"], pair["XM2B"]], "gate")
fill(inner_gate)
rect("Metal1", INP_DROP, inner_gate.top, INP_DROP + 2.0, 29.4)
via(INP_DROP, 28.4, INP_DROP + 2.0, 29.4, "Metal1", "Metal3")
rect("Metal3", INP_DROP, 28.4, INP_DROP + 2.0, AY - 2.0)
via(INP_DROP, AY - 4.0, INP_DROP + 2.0, AY - 2.0, "Metal3", "TopMetal1")

# resistor chain: links on Metal1 between neighbours, on Metal2 over them
low = [head[0] for head in rs]
high = [head[1] for head in rs]


def link(heads, a, b):
    rect("Metal1", heads[a].left, heads[a].bottom, heads[b].right, heads[a].top)


def jump(heads, a, b, y):
    for i in (a, b):
        rect("Metal1", heads[i].left, min(heads[i].bottom, y), heads[i].right, max(heads[i].top, y + 0.6))
        via(heads[i].left, y, heads[i].right, y + 0.6, "Metal1", "Metal2")
    rect("Metal2", heads[a].left, y, heads[b].right, y + 0.6)


R_LOW, R_HIGH = RY - 1.5, RY + 94.4
jump(high, 1, 4, R_HIGH)  # r1a
link(high, 2, 3)          # r2c
jump(high, 5, 8, R_HIGH)  # r1c
link(high, 6, 7)          # r2a
link(low, 4, 5)           # r1b
jump(low, 3, 6, R_LOW)    # r2b
link(low, 7, 8)           # mid

# mid: R1D and R2A to the spine
head = low[8]
rect("Metal1", head.left, R_LOW, head.right, head.top)
via(head.left, R_LOW, head.right, R_LOW + 0.6, "Metal1", "Metal2")
rect("Metal2", head.left, R_LOW, MID_X + 2.0, R_LOW + 0.6)

# inp: R2D to the spine
head = low[2]
rect("Metal1", head.left, RY - 3.5, head.right, head.top)
via(head.left, RY - 3.5, head.right, RY - 2.7, "Metal1", "Metal3")
rect("Metal3", head.left, RY - 3.5, INP_X + 2.0, RY - 2.7)

# dummies: both ends to vss beside them
for i, x in ((0, RX - 2.0), (9, RX + 20.0)):
    rect("Metal1", x, 2.03, x + 1.0, high[i].top)
    for head in (low[i], high[i]):
        rect("Metal1", min(x, head.left), head.bottom, max(x + 1.0, head.right), head.top)

# in: R1A down to the clamp
head = low[1]
drain = mclamp_in["drain"]
rect("Metal1", head.left, drain.bottom, head.right, head.top)
label("in", "Metal1", head.center().x, 40.0)

# tail: pair sources, the pair's well tap and the tail source drain
rail = span(list(pair.values()), "source")
rect("Metal1", PAIR_LEFT - 1.5, rail.bottom, mt["drain"].right, rail.top)
rect("Metal1", PAIR_LEFT - 1.5, rail.bottom, PAIR_LEFT - 0.5, 30.97)
rect("Metal1", PAIR_RIGHT + 0.5, rail.bottom, PAIR_RIGHT + 1.5, 30.97)

# x1: outer drains of the pair, XM3 drain and both mirror gates
outer_drain = pair["XM1A"]["drain"]
rect("Metal2", outer_drain.left, outer_drain.bottom, pair["XM1B"]["drain"].right, outer_drain.top)
for name in ("XM1A", "XM1B"):
    bar = pair[name]["drain"]
    via(bar.left, bar.bottom, bar.right, bar.top, "Metal1", "Metal2")
mirror_gate = span([mirror["XM3"], mirror["XM4"]], "gate")
fill(mirror_gate)
x = mirror["XM3"]["drain"].center().x
via(x - 0.5, outer_drain.bottom, x + 0.5, outer_drain.top, "Metal2", "Metal3")
rect("Metal3", x - 0.5, mirror_gate.bottom, x + 0.5, outer_drain.top)
for bar in (mirror["XM3"]["drain"], mirror_gate):
    via(x - 0.5, bar.bottom, x + 0.5, bar.top, "Metal1", "Metal3")

# x2: inner drains of the pair, XM4 drain, XM6 gate and Rz
fill(span([pair["XM2A"], pair["XM2B"]], "drain"))
X2_Y = 13.0
x = CENTER + 1.0
rect("Metal1", x, mirror["XM4"]["drain"].bottom, x + 1.0, outer_drain.top)
via(x, X2_Y, x + 1.0, X2_Y + 0.8, "Metal1", "Metal3")
rect("Metal3", x, X2_Y, rz[0].right, X2_Y + 0.8)
bar = m6["gate"]
rect("Metal3", bar.left, bar.bottom, bar.left + 0.8, X2_Y + 0.8)
via(bar.left, bar.bottom, bar.left + 0.8, bar.top, "Metal1", "Metal3")
rect("Metal1", rz[0].left, X2_Y, rz[0].right, rz[0].top)
via(rz[0].left, X2_Y, rz[0].right, X2_Y + 0.8, "Metal1", "Metal3")

# cz: Rz up into the top plate of Cc
head = rz[1]
x = head.center().x
via(x - 1.0, head.bottom, x + 1.0, head.bottom + 2.0, "Metal1", "TopMetal1")
rect("TopMetal1", x - 1.0, head.bottom, x + 1.0, CC_Y + 1.0)

# out: XM6 and XM7 drains, the clamp and the bottom plate of Cc
OUT_X = 207.5
for bar in (m6["drain"], m7["drain"]):
    via(OUT_X, bar.bottom, OUT_X + 0.9, bar.top, "Metal1", "Metal4")
rect("Metal4", OUT_X, m6["drain"].bottom, OUT_X + 0.9, CC_Y - 2.0)
via(OUT_X, CC_Y - 3.0, OUT_X + 0.9, CC_Y - 2.0, "Metal4", "Metal5")
rect("Metal5", OUT_X, CC_Y - 3.0, CC_X + 1.0, CC_Y)
label("out", "Metal5", OUT_X + 1.5, CC_Y - 2.5)
bar = m6["drain"]
clamp = mclamp["drain"]
rect("Metal1", bar.right - 0.5, bar.bottom, clamp.right, bar.top)
rect("Metal1", clamp.right - 0.8, clamp.bottom, clamp.right, bar.top)

# pbias: tail and load gates
fill(span([mt, m7], "gate"))
label("pbias", "Metal1", mt["gate"].center().x, mt["gate"].center().y)

# vdd: PMOS sources to the well tap around the gate bar
source = span([mt, m7], "source")
rect("Metal1", 200.0, source.bottom, 218.0, source.top)
rect("Metal1", 200.0, 11.63, 200.8, source.top)
rect("Metal1", 217.2, source.bottom, 218.0, men_p["source"].top)
rect("Metal1", 217.2, men_p["source"].bottom, men_p["source"].right, men_p["source"].top)
label("vdd", "Metal1", 207.5, 12.1)

# vss: NMOS sources to the substrate tap
source = span(list(mirror.values()), "source")
rect("Metal1", MIRROR_LEFT - 1.5, source.bottom, source.right, source.top)
rect("Metal1", MIRROR_LEFT - 1.5, 2.03, MIRROR_LEFT - 0.5, source.top)
rect("Metal1", 204.0, source.bottom, men_n["source"].right, source.top)
rect("Metal1", 204.0, 2.03, 204.8, source.top)
bar = mclamp_in["source"]
rect("Metal1", RX - 2.0, bar.bottom, bar.right, bar.top)
label("vss", "Metal1", 100.0, 2.5)

# en: inverter gates
pad_n, pad_p = gate_pad(men_n), gate_pad(men_p)
for pad in (pad_n, pad_p):
    via(*pad, "Metal1", "Metal4")
rect("Metal4", pad_n[0], pad_n[1], pad_n[2], pad_p[3])
label("en", "Metal4", (pad_n[0] + pad_n[2]) / 2, 9.0)

# en_bar: inverter drains, then along the bottom edge to both clamp gates
drain_n, drain_p = men_n["drain"], men_p["drain"]
rect("Metal1", drain_n.left, drain_n.bottom, drain_n.right, drain_p.top)
EN_BAR_X, EN_BAR_Y = INVERTER_X + 1.4, 0.3
rect("Metal1", drain_n.left, drain_n.bottom, EN_BAR_X + 0.8, drain_n.top)
via(EN_BAR_X, drain_n.bottom, EN_BAR_X + 0.8, drain_n.top, "Metal1", "Metal2")
rect("Metal2", EN_BAR_X, EN_BAR_Y, EN_BAR_X + 0.8, drain_n.top)
for device in (mclamp, mclamp_in):
    bar = device["gate"]
    via(bar.left, bar.bottom, bar.right, bar.top, "Metal1", "Metal2")
    rect("Metal2", bar.left, EN_BAR_Y, bar.right, bar.top)
rect("Metal2", mclamp_in["gate"].left, EN_BAR_Y, EN_BAR_X + 0.8, EN_BAR_Y + 0.8)

cell.write()
