#!/usr/bin/env python3
"""Layout of the beta-multiplier bias, written to build/gds/bias.gds."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, mos_width, pya, span  # noqa: E402

cell = Drawing("bias")
rect, fill, place, via, label = cell.rect, cell.fill, cell.place, cell.via, cell.label
mos, resistor = cell.mos, cell.resistor

# ---------------------------------------------------------------- devices

# NMOS array, two rows on one gate strip: D B B A B B D over D O O O O O D
# A is XMN1, B the four XMN2 units, O the five output copies. Both rows share
# their centre with A, so a gradient along the rows moves all of them alike.
UNIT_W, UNIT_L, UNIT_NG = 25.0, 5.0, 5
UNIT_PITCH = mos_width(UNIT_L, UNIT_NG) + 1.3
ARRAY_X, ROW1_Y, ROW2_Y = 12.0, 3.0, 11.3
core_row = "DBBABBD"
copy_row = "DOOOOOD"
row1, row2 = [], []
for i, (core, copy) in enumerate(zip(core_row, copy_row)):
    x = ARRAY_X + i * UNIT_PITCH
    row1.append(mos("nmos", x, ROW1_Y, UNIT_W, UNIT_L, UNIT_NG, tie="all" if core == "D" else ""))
    row2.append(mos("nmos", x, ROW2_Y, UNIT_W, UNIT_L, UNIT_NG, flip=True, tie="all" if copy == "D" else ""))
ARRAY_RIGHT = ARRAY_X + 6 * UNIT_PITCH + mos_width(UNIT_L, UNIT_NG)
units = {name: [row1[i] for i, kind in enumerate(core_row) if kind == name] for name in "AB"}
copies = [row2[i] for i, kind in enumerate(copy_row) if kind == "O"]

# degeneration XRS between two dummies, turned along the array
RES_X = ARRAY_RIGHT + 4.0 + 58.11
res_dummy_low = resistor("rppd", RES_X, 4.0, 2.0, 57.5, rotation=1)
rs = resistor("rppd", RES_X, 8.0, 2.0, 57.5, rotation=1)
res_dummy_high = resistor("rppd", RES_X, 12.0, 2.0, 57.5, rotation=1)

# start-up and power-down NMOS, outer bars down toward the substrate tap
SMALL_Y = 21.5
ms_en = mos("nmos", 14.0, SMALL_Y, 4.0, 0.13, 1)
ms1 = mos("nmos", 19.5, SMALL_Y + 2.0, 2.0, 0.5, 1)
ms3 = mos("nmos", 25.5, SMALL_Y, 20.0, 0.5, 2)
moff_nbias = mos("nmos", 31.0, SMALL_Y, 0.5, 1.0, 1)
men_n = mos("nmos", 36.0, SMALL_Y, 0.5, 0.13, 1)

# PMOS row, flipped with every top edge at PMOS_TOP so one vdd strap takes all outer bars
# mirror halves D A B B A D: A is XMP1, B is XMP2
PMOS_TOP = 52.0
MIRROR_PITCH = mos_width(8.0, 1) + 1.3
mirror = []
for i, kind in enumerate("DABBAD"):
    mirror.append(mos("pmos", 14.0 + i * MIRROR_PITCH, PMOS_TOP - 10.0, 10.0, 8.0, 1, flip=True,
                      tie="all" if kind == "D" else ""))
MIRROR_RIGHT = 14.0 + 5 * MIRROR_PITCH + mos_width(8.0, 1)
mpo = mos("pmos", 78.0, PMOS_TOP - 5.0, 60.0, 0.5, 12, flip=True)
moff_pbias = mos("pmos", 92.0, PMOS_TOP - 2.0, 2.0, 0.5, 1, flip=True)
moff_pcore = mos("pmos", 96.0, PMOS_TOP - 0.5, 0.5, 1.0, 1, flip=True)
ms2 = mos("pmos", 101.0, PMOS_TOP - 0.3, 0.3, 10.0, 1, flip=True)
men_p = mos("pmos", 116.0, PMOS_TOP - 1.0, 1.0, 0.13, 1, flip=True)
PMOS_RIGHT = 119.0

# taps and well
TAP_LEFT = ARRAY_X - 3.0
TAP_RIGHT = RES_X + 2.0
place("ptap1", TAP_LEFT, 0.5, w=f"{TAP_RIGHT - TAP_LEFT:.2f}u", l="1u")
place("ptap1", TAP_LEFT, 18.0, w=f"{TAP_RIGHT - TAP_LEFT:.2f}u", l="1u")
place("ntap1", 11.0, PMOS_TOP + 1.3, w=f"{PMOS_RIGHT - 11.0:.2f}u", l="1u")
rect("NWell", 10.5, 39.5, PMOS_RIGHT + 0.5, PMOS_TOP + 2.8)

# ---------------------------------------------------------------- wiring


# each track runs only between its outermost drops
track_ends = {}


def down(bar, x, track, width=0.6, lower="Metal1"):
    """A Metal3 drop at x from a bar on the lower metal to a Metal2 track, with the vias at both ends."""
    via(x, bar.bottom, x + width, bar.top, lower, "Metal3")
    low, high = sorted((bar.bottom, track))
    rect("Metal3", x, low, x + width, max(high + 0.5, bar.top))
    via(x, track, x + width, track + 0.5, "Metal2", "Metal3")
    left, right = track_ends.get(track, (x, x + width))
    track_ends[track] = (min(left, x), max(right, x + width))


def gate_down(device, track):
    """The gate bar out to the right of its device, then down to its track."""
    bar = device["gate"]
    x = device["source"].right + 0.4
    rect("Metal1", bar.left, bar.bottom, x + 0.6, bar.top)
    down(bar, x, track)


def drain_down(device, track):
    """The outer bar out to the left of its device, then down to its track."""
    bar = device["drain"]
    x = bar.left - 1.0
    rect("Metal1", x, bar.bottom, bar.right, bar.top)
    down(bar, x, track)


def source_down(device, track):
    bar = device["source"]
    down(bar, bar.left, track)


# tracks of the channel between the start-up row and the PMOS row
T_NBIAS, T_PCORE, T_KICK, T_EN, T_EN_BAR, T_VSS, T_PBIAS = 34.0, 34.8, 35.6, 36.4, 37.2, 38.0, 38.8

# vss: both substrate taps, the strap at each end of the array, dummies and the A source
LEFT_STRAP = ARRAY_X - 2.0
RIGHT_STRAP = ARRAY_RIGHT + 1.0
for x in (LEFT_STRAP, RIGHT_STRAP):
    rect("Metal1", x, 0.6, x + 1.0, 18.9)
for end, strap in ((0, LEFT_STRAP), (6, RIGHT_STRAP)):
    low, high = row1[end]["source"], row2[end]["source"]
    rect("Metal1", min(strap, low.left), low.bottom, max(strap + 1.0, low.right), high.top)
bar = units["A"][0]["drain"]
rect("Metal1", bar.left, 0.6, bar.right, bar.top)
rect("Metal1", LEFT_STRAP, row2[1]["drain"].bottom, RIGHT_STRAP + 1.0, 18.9)
label("vss", "Metal1", ARRAY_X + 2.0, 1.0)

# rsrc: the B sources, on Metal2 out to XRS
strap = units["B"][0]["source"]
rect("Metal2", strap.left, strap.bottom, rs[0].right + 0.1, strap.top)
for unit in units["B"]:
    fill(unit["source"], "Metal2")
    via(unit["source"].left, strap.bottom, unit["source"].right, strap.top, "Metal1", "Metal2")
via(rs[0].left - 0.1, strap.bottom, rs[0].right + 0.1, strap.top, "Metal1", "Metal2")

# XRS far end and the dummy resistors to vss
rect("Metal1", rs[1].left, res_dummy_low[1].bottom, rs[1].right, res_dummy_high[1].top)
rect("Metal1", rs[1].left, 0.6, rs[1].right, res_dummy_low[1].top)
rect("Metal1", res_dummy_low[0].left, 0.6, res_dummy_low[0].right, res_dummy_low[0].top)
rect("Metal1", res_dummy_high[0].left, res_dummy_high[0].bottom, res_dummy_high[0].right, 18.9)

# nbias: the array's gate strip, tied to the A drain, and up to the channel
gate = span(row1[1:6], "gate")
rect("Metal1", gate.left, gate.bottom, gate.right, row2[1]["gate"].top)
bar = units["A"][0]["source"]
rect("Metal1", bar.left, bar.top, bar.right, gate.bottom)
NBIAS_X = row1[1]["gate"].left + 0.3
down(pya.DBox(NBIAS_X, gate.bottom + 0.1, NBIAS_X + 0.6, row2[1]["gate"].top - 0.1), NBIAS_X, T_NBIAS)
label("nbias", "Metal3", NBIAS_X + 0.3, 15.0)

# pcore: the B drains, on Metal2 under the array and up the left gap
bars = [unit["drain"] for unit in units["B"]]
PCORE_X = row1[1]["drain"].left - 1.0
rect("Metal2", PCORE_X, bars[0].bottom, bars[-1].right, bars[0].top)
for bar in bars:
    via(bar.left, bar.bottom, bar.right, bar.top, "Metal1", "Metal2")
down(bars[0], PCORE_X, T_PCORE, lower="Metal2")

# pbias: the copies' drains, on Metal2 over the array and up to the channel
bars = [unit["source"] for unit in copies]
rect("Metal2", bars[0].left, bars[0].bottom, bars[-1].right, bars[0].top)
for bar in bars:
    via(bar.left, bar.bottom, bar.right, bar.top, "Metal1", "Metal2")
PBIAS_X = copies[1]["source"].left + 0.5
down(bars[0], PBIAS_X, T_PBIAS, lower="Metal2")
label("pbias", "Metal2", bars[2].center().x, bars[2].center().y)

# start-up row: vss sources to the tap, the rest to their tracks
for device in (ms3, moff_nbias, men_n):
    bar = device["drain"]
    rect("Metal1", bar.left, 18.9, bar.right, bar.top)
inject = ms_en["source"]
rect("Metal1", inject.left, inject.bottom, ms1["source"].right, inject.top)
drain_down(ms_en, T_PCORE)
gate_down(ms_en, T_EN)
drain_down(ms1, T_NBIAS)
gate_down(ms1, T_KICK)
source_down(ms3, T_KICK)
gate_down(ms3, T_NBIAS)
source_down(moff_nbias, T_NBIAS)
gate_down(moff_nbias, T_EN_BAR)
source_down(men_n, T_EN_BAR)
gate_down(men_n, T_EN)

# vss track, from the middle tap
VSS_X = 44.0
down(pya.DBox(VSS_X, 18.1, VSS_X + 0.6, 18.9), VSS_X, T_VSS)

# vdd: outer bars of the PMOS row to the n-well tap, dummies included
vdd_y = PMOS_TOP + 0.25
rect("Metal1", 12.2, vdd_y, PMOS_RIGHT, PMOS_TOP + 2.2)
for end, x in ((0, 12.2), (5, MIRROR_RIGHT + 0.3)):
    bar = mirror[end]["gate"]
    rect("Metal1", x, bar.bottom, x + 1.0, vdd_y + 0.6)
    rect("Metal1", min(x, bar.left), bar.bottom, max(x + 1.0, bar.right), mirror[end]["source"].top)
label("vdd", "Metal1", 60.0, PMOS_TOP + 1.8)

# mirror: pcore gate strip tied to the B drains, A drains on nbias
gate = span(mirror[1:5], "gate")
fill(gate)
for half in (mirror[2], mirror[3]):
    bar = half["source"]
    rect("Metal1", bar.left, gate.top, bar.right, bar.bottom)
down(gate, gate.left + 0.2, T_PCORE)
drains = span(mirror[1:5], "source")
fill(drains, "Metal2")
for half in (mirror[1], mirror[4]):
    bar = half["source"]
    via(bar.left, bar.bottom, bar.right, bar.top, "Metal1", "Metal2")
down(drains, drains.right - 1.6, T_NBIAS, lower="Metal2")

# XMPO diode on pbias
bar = mpo["source"]
rect("Metal1", bar.left, mpo["gate"].top, bar.right, bar.bottom)
down(mpo["gate"], mpo["gate"].left + 0.2, T_PBIAS)

# power-down PMOS and the start-up pull-up
source_down(moff_pbias, T_PBIAS)
gate_down(moff_pbias, T_EN)
source_down(moff_pcore, T_PCORE)
gate_down(moff_pcore, T_EN)
source_down(ms2, T_KICK)
gate_down(ms2, T_VSS)
source_down(men_p, T_EN_BAR)
gate_down(men_p, T_EN)

# channel tracks, and the en port at the right end of its own
for net_y, (left, right) in track_ends.items():
    rect("Metal2", left, net_y, right, net_y + 0.5)
label("en", "Metal2", track_ends[T_EN][1] - 0.3, T_EN + 0.25)

cell.write()
