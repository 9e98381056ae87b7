#!/usr/bin/env python3
"""Layout of the post-amplifier and its inverting copy, written to build/gds/post_amp.gds."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, span  # noqa: E402

cell = Drawing("post_amp")
rect, fill, place, via, label = cell.rect, cell.fill, cell.place, cell.via, cell.label
mos, resistor = cell.mos, cell.resistor


def join(a, b, metal="Metal1"):
    """A strap between two resistor heads at the same height."""
    rect(metal, min(a.left, b.left), a.bottom, max(a.right, b.right), a.top)


# Both OTAs and the resistor array share one centre line. The gain stage is stacked above the
# array and the inverter below it, mirrored, so both summing nodes stay a few um long.
CENTER = 100.0

# rows, bottom to top
INV_SUPPLY_Y = 6.0
INV_MIRROR_Y = INV_SUPPLY_Y + 17.1
INV_PAIR_Y = INV_MIRROR_Y + 15.5
INV_NETWORK_Y = INV_PAIR_Y + 15.0
GAIN_NETWORK_Y = INV_NETWORK_Y + 13.0
GAIN_PAIR_Y = GAIN_NETWORK_Y + 13.8
CASCODE_Y = GAIN_PAIR_Y + 13.5
MIRROR_Y = CASCODE_Y + 14.9
TAIL_Y = MIRROR_Y + 15.4
LOAD_Y = TAIL_Y + 13.2

# ---------------------------------------------------------------- devices

# gain network, D R2 R2 R2 R2 R2 R1 R2 R2 R2 R2 R2 D on a 2 um pitch, fb at the right end
r2 = {}
r2["R2_0"] = resistor("rppd", CENTER + 9.5, GAIN_NETWORK_Y, 1.0, 9.4)
r2["R2_1"] = resistor("rppd", CENTER + 7.5, GAIN_NETWORK_Y, 1.0, 9.4)
r2["R2_2"] = resistor("rppd", CENTER + 5.5, GAIN_NETWORK_Y, 1.0, 9.4)
r2["R2_3"] = resistor("rppd", CENTER + 3.5, GAIN_NETWORK_Y, 1.0, 9.4)
r2["R2_4"] = resistor("rppd", CENTER + 1.5, GAIN_NETWORK_Y, 1.0, 9.4)
r1 = resistor("rppd", CENTER - 0.5, GAIN_NETWORK_Y, 1.0, 9.4)
r2["R2_9"] = resistor("rppd", CENTER - 2.5, GAIN_NETWORK_Y, 1.0, 9.4)
r2["R2_8"] = resistor("rppd", CENTER - 4.5, GAIN_NETWORK_Y, 1.0, 9.4)
r2["R2_7"] = resistor("rppd", CENTER - 6.5, GAIN_NETWORK_Y, 1.0, 9.4)
r2["R2_6"] = resistor("rppd", CENTER - 8.5, GAIN_NETWORK_Y, 1.0, 9.4)
r2["R2_5"] = resistor("rppd", CENTER - 10.5, GAIN_NETWORK_Y, 1.0, 9.4)
gain_dummies = [resistor("rppd", CENTER + x, GAIN_NETWORK_Y, 1.0, 9.4) for x in (-12.5, 11.5)]

# inverter network in its own row, Rin Rfb Rfb Rin with dummies
rin_1 = resistor("rppd", CENTER - 3.5, INV_NETWORK_Y, 1.0, 9.4)
rfb_1 = resistor("rppd", CENTER - 1.5, INV_NETWORK_Y, 1.0, 9.4)
rfb_0 = resistor("rppd", CENTER + 0.5, INV_NETWORK_Y, 1.0, 9.4)
rin_0 = resistor("rppd", CENTER + 2.5, INV_NETWORK_Y, 1.0, 9.4)
inverter_dummies = [resistor("rppd", CENTER + x, INV_NETWORK_Y, 1.0, 9.4) for x in (-5.5, 4.5)]

# gain pair, ABBA with dummies, gates down toward sum; a well tap beside every half
pair = {}
for name, x, ng in [("dummy_left", -44.8, 2), ("XMpos_A", -41.94, 24), ("XMneg_A", -20.32, 24),
                    ("XMneg_B", 1.3, 24), ("XMpos_B", 22.92, 24), ("dummy_right", 42.94, 2)]:
    pair[name] = mos("pmos", CENTER + x, GAIN_PAIR_Y, 10.0 * ng, 0.4, ng, flip=True,
                     tie="all" if name.startswith("dummy") else "")
PAIR_TAPS = [CENTER - 46.6, CENTER - 22.12, CENTER - 0.5, CENTER + 21.12, CENTER + 45.6]
for x in PAIR_TAPS:
    place("ntap1", x, GAIN_PAIR_Y + 0.2, w="1u", l="9.6u")
rect("NWell", CENTER - 47.1, GAIN_PAIR_Y - 2.2, CENTER + 47.1, GAIN_PAIR_Y + 11.2)

# inverter pair, the same pattern mirrored, gates up toward sum_inv
inv_pair = {}
for name, x, ng in [("dummy_left", -34.56, 2), ("XMpos_inv_A", -30.5, 10), ("XMneg_inv_A", -15.4, 10),
                    ("XMneg_inv_B", 1.3, 10), ("XMpos_inv_B", 16.4, 10), ("dummy_right", 31.5, 2)]:
    inv_pair[name] = mos("pmos", CENTER + x, INV_PAIR_Y, 10.0 * ng, 1.0, ng,
                         tie="all" if name.startswith("dummy") else "")
INV_PAIR_TAPS = [CENTER - 36.36, CENTER - 0.5, CENTER + 35.36]
for x in INV_PAIR_TAPS:
    place("ntap1", x, INV_PAIR_Y + 0.2, w="1u", l="9.6u")
rect("NWell", CENTER - 36.9, INV_PAIR_Y - 1.2, CENTER + 36.9, INV_PAIR_Y + 12.2)

# cascodes side by side on the centre line, drains down toward the pair
cascode = {}
for name, x, w, ng in [("dummy_left", -19.78, 20.0, 2), ("XMcas_diode", -17.12, 240.0, 24),
                       ("XMcas_mirror", 0.5, 240.0, 24), ("dummy_right", 18.12, 20.0, 2)]:
    cascode[name] = mos("nmos", CENTER + x, CASCODE_Y, w, 0.3, ng, tie="all" if name.startswith("dummy") else "")
xmdrive = mos("nmos", CENTER + 23.0, CASCODE_Y + 0.5, 45.0, 1.0, 5, flip=True)
rz = resistor("rppd", CENTER + 32.5, CASCODE_Y - 1.0, 1.0, 1.17)

# mirror on the same centre line, the cascode bias beside it
mirror = {}
for name, x in [("dummy_left", -4.82), ("XMdiode", -2.16), ("XMmirror", 0.5), ("dummy_right", 3.16)]:
    mirror[name] = mos("nmos", CENTER + x, MIRROR_Y, 16.0, 0.3, 2, tie="all" if name.startswith("dummy") else "")
cas_bias = mos("nmos", CENTER + 12.0, MIRROR_Y, 8.0, 0.3, 1)
cas_foot = mos("nmos", CENTER + 14.5, MIRROR_Y + 7.5, 0.5, 0.6, 1, flip=True)

# inverter mirror and second stage, drains up toward the pair
inv_mirror = {}
for name, x in [("dummy_left", -10.86), ("XMdiode_inv", -5.18), ("XMmirror_inv", 0.5), ("dummy_right", 6.18)]:
    inv_mirror[name] = mos("nmos", CENTER + x, INV_MIRROR_Y, 12.0, 4.0, 1, flip=True,
                           tie="all" if name.startswith("dummy") else "")
xmdrive_inv = mos("nmos", CENTER + 14.0, INV_MIRROR_Y, 24.0, 1.0, 3)
rz_inv = resistor("rppd", CENTER + 21.0, INV_MIRROR_Y + 0.5, 1.0, 11.7)

# gain supply well: tail row, load row, switches at the left end
xmtail = mos("pmos", CENTER - 35.0, TAIL_Y, 620.0, 0.5, 62)
xmload = mos("pmos", CENTER - 12.0, LOAD_Y, 480.0, 0.5, 48)
cas_source = mos("pmos", CENTER + 31.5, LOAD_Y, 10.0, 0.5, 1)
moff_tail = mos("pmos", CENTER - 44.0, TAIL_Y + 12.8, 0.5, 1.0, 1)
moff_load = mos("pmos", CENTER - 44.0, LOAD_Y + 12.8, 0.5, 1.0, 1)
place("ntap1", CENTER - 46.6, MIRROR_Y + 13.0, w="80.2u", l="1u")
place("ntap1", CENTER - 38.0, LOAD_Y + 12.3, w="71.6u", l="1u")
rect("NWell", CENTER - 47.0, MIRROR_Y + 12.4, CENTER + 34.0, LOAD_Y + 15.5)

# inverter supply well, one row with its gates down
xmtail_inv = mos("pmos", CENTER - 4.55, INV_SUPPLY_Y, 100.0, 0.5, 10, flip=True)
xmload_inv = mos("pmos", CENTER + 6.0, INV_SUPPLY_Y, 250.0, 0.5, 25, flip=True)
moff_load_inv = mos("pmos", CENTER - 44.0, INV_SUPPLY_Y, 0.5, 1.0, 1, flip=True)
place("ntap1", CENTER - 45.5, INV_SUPPLY_Y + 11.5, w="75u", l="1u")
rect("NWell", CENTER - 46.5, INV_SUPPLY_Y - 2.2, CENTER + 30.0, INV_SUPPLY_Y + 12.8)

# substrate taps between the NMOS rows
place("ptap1", CENTER - 49.0, INV_SUPPLY_Y + 13.8, w="68.3u", l="1u")
place("ptap1", CENTER - 49.0, CASCODE_Y + 12.4, w="80.3u", l="1u")
place("ptap1", CENTER - 49.0, MIRROR_Y + 10.4, w="80.3u", l="1u")

# bias filters at the left edge, each resistor beside its capacitor
RES_X = [CENTER - 96.5, CENTER - 94.0, CENTER - 91.5]
rbias_tail = resistor("rhigh", RES_X[0], INV_SUPPLY_Y - 3.5, 1.0, 67.5)
rbias_inv = resistor("rppd", RES_X[1], INV_SUPPLY_Y - 2.5, 1.0, 77.57)
rbias = resistor("rppd", RES_X[2], INV_SUPPLY_Y + 66.0, 1.0, 77.57)
CAP_X = CENTER - 88.6
CBIAS_INV_Y, CBIAS_TAIL_Y, CBIAS_Y = INV_SUPPLY_Y + 20.3, INV_SUPPLY_Y + 60.0, INV_SUPPLY_Y + 98.3
for y in (CBIAS_INV_Y, CBIAS_TAIL_Y, CBIAS_Y):
    place("cmim", CAP_X, y, w="36.5u", l="36.5u")

# compensation and lead capacitors
CC_X, CC_Y = CENTER + 37.2, CASCODE_Y - 1.1
place("cmim", CC_X, CC_Y, w="25.8u", l="25.8u")
CCAS_X, CCAS_Y = CENTER + 37.2, CASCODE_Y + 26.5
place("cmim", CCAS_X, CCAS_Y, w="18.3u", l="18.3u")
CC_INV_X, CC_INV_Y = CENTER + 37.2, INV_SUPPLY_Y + 1.0
place("cmim", CC_INV_X, CC_INV_Y, w="21.85u", l="21.85u")
CLEAD_X, CLEAD_Y = CENTER + 16.1, GAIN_NETWORK_Y + 2.3
place("cmim", CLEAD_X, CLEAD_Y, w="7.45u", l="7.45u")
CLEAD_INV_X, CLEAD_INV_Y = CENTER + 7.4, INV_NETWORK_Y - 2.41
place("cmim", CLEAD_INV_X, CLEAD_INV_Y, w="14u", l="14u")

# ---------------------------------------------------------------- wiring

RIGHT = CENTER + 64.0

# gain network in series, one strap per join; r2_5 crosses R1 on Metal2
join(r2["R2_0"][0], r2["R2_1"][0])
join(r2["R2_1"][1], r2["R2_2"][1])
join(r2["R2_2"][0], r2["R2_3"][0])
join(r2["R2_3"][1], r2["R2_4"][1])
for head in (r2["R2_4"][0], r2["R2_5"][0]):
    via(head.left, head.bottom - 0.4, head.right, head.top, "Metal1", "Metal2")
join(r2["R2_5"][0], r2["R2_4"][0], "Metal2")
join(r2["R2_5"][1], r2["R2_6"][1])
join(r2["R2_6"][0], r2["R2_7"][0])
join(r2["R2_7"][1], r2["R2_8"][1])
join(r2["R2_8"][0], r2["R2_9"][0])
join(r2["R2_9"][1], r1[1])

# inverter network; rin_1 crosses rfb_1 on Metal2
join(rfb_1[1], rfb_0[1])
for head in (rin_1[1], rin_0[1]):
    via(head.left, head.bottom, head.right, head.top + 0.4, "Metal1", "Metal2")
join(rin_1[1], rin_0[1], "Metal2")
join(rin_1[0], rfb_1[0])

# dummy resistors, both heads shorted on the outer side
for bottom, top in gain_dummies[:1] + inverter_dummies[:1]:
    x = bottom.left - 0.72
    rect("Metal1", x, bottom.bottom, x + 0.3, top.top)
    rect("Metal1", x, bottom.bottom, bottom.right, bottom.top)
    rect("Metal1", x, top.bottom, top.right, top.top)
for bottom, top in gain_dummies[1:] + inverter_dummies[1:]:
    x = bottom.right + 0.42
    rect("Metal1", x, bottom.bottom, x + 0.3, top.top)
    rect("Metal1", bottom.left, bottom.bottom, x + 0.3, bottom.top)
    rect("Metal1", top.left, top.bottom, x + 0.3, top.top)

# in: lower end of R1, out under the r2_5 strap to the left edge
head = r1[0]
rect("Metal1", head.left, GAIN_NETWORK_Y - 1.9, head.right, head.top)
via(head.left, GAIN_NETWORK_Y - 1.9, head.right, GAIN_NETWORK_Y - 1.3, "Metal1", "Metal3")
rect("Metal3", 0.5, GAIN_NETWORK_Y - 1.9, head.right, GAIN_NETWORK_Y - 1.3)
label("in", "Metal3", 1.0, GAIN_NETWORK_Y - 1.6)

# sum: R1 and R2_9 up to the inner gates of the pair, Clead's bottom plate
fill(span([pair["XMneg_A"], pair["XMneg_B"]], "gate"))
rect("Metal1", CENTER - 1.3, r1[1].bottom, CENTER - 0.3, GAIN_PAIR_Y - 1.15)
via(CENTER - 1.3, GAIN_NETWORK_Y + 9.53, CENTER - 0.3, GAIN_NETWORK_Y + 10.43, "Metal1", "Metal5")
rect("Metal5", CENTER - 1.3, GAIN_NETWORK_Y + 9.53, CLEAD_X - 0.6, GAIN_NETWORK_Y + 10.3)

# sum_inv: Rin_1 and Rfb_1 down to the inner gates, Clead_inv's bottom plate
fill(span([inv_pair["XMneg_inv_A"], inv_pair["XMneg_inv_B"]], "gate"))
rect("Metal1", CENTER - 3.48, INV_PAIR_Y + 11.15, CENTER - 1.6, rin_1[0].top)
via(CENTER - 3.48, INV_NETWORK_Y - 1.0, CENTER - 1.6, INV_NETWORK_Y - 0.13, "Metal1", "Metal5")
rect("Metal5", CENTER - 3.48, INV_NETWORK_Y - 1.0, CLEAD_INV_X - 0.6, INV_NETWORK_Y - 0.13)

# vcm: outer gates of both pairs, joined at the left
for x in (-33.0, 31.0):
    via(CENTER + x, GAIN_PAIR_Y - 1.75, CENTER + x + 2.0, GAIN_PAIR_Y - 1.15, "Metal1", "Metal2")
    rect("Metal2", CENTER + x, GAIN_PAIR_Y - 3.0, CENTER + x + 2.0, GAIN_PAIR_Y - 1.15)
rect("Metal2", CENTER - 40.2, GAIN_PAIR_Y - 3.0, CENTER + 33.0, GAIN_PAIR_Y - 2.4)
for x in (-24.5, 22.5):
    via(CENTER + x, INV_PAIR_Y + 11.15, CENTER + x + 2.0, INV_PAIR_Y + 11.75, "Metal1", "Metal2")
    rect("Metal2", CENTER + x, INV_PAIR_Y + 11.15, CENTER + x + 2.0, INV_PAIR_Y + 13.0)
rect("Metal2", CENTER - 40.2, INV_PAIR_Y + 12.4, CENTER + 24.5, INV_PAIR_Y + 13.0)
rect("Metal2", CENTER - 40.2, INV_PAIR_Y + 12.4, CENTER - 39.6, GAIN_PAIR_Y - 2.4)
label("vcm", "Metal2", CENTER - 39.9, INV_NETWORK_Y + 5.0)

# fb: top of R2_0, Rin_0, Clead's top plate and the right edge
head = r2["R2_0"][1]
via(head.left, head.bottom, head.right, head.top + 0.37, "Metal1", "Metal2")
rect("Metal2", head.left, head.bottom, CENTER + 14.7, head.top + 0.37)
rect("Metal2", CENTER + 13.9, INV_NETWORK_Y - 0.43, CENTER + 14.7, head.top + 0.37)
head = rin_0[0]
via(head.left, head.bottom, head.right, head.top, "Metal1", "Metal2")
rect("Metal2", head.left, head.bottom, CENTER + 14.7, head.top)
via(CENTER + 13.06, GAIN_NETWORK_Y + 4.0, CENTER + 14.7, GAIN_NETWORK_Y + 5.64, "Metal2", "TopMetal1")
rect("TopMetal1", CENTER + 13.06, GAIN_NETWORK_Y + 4.0, CLEAD_X + 1.0, GAIN_NETWORK_Y + 5.64)
rect("Metal2", CENTER + 13.9, INV_NETWORK_Y + 14.0, RIGHT, INV_NETWORK_Y + 14.6)
label("fb", "Metal2", RIGHT - 1.0, INV_NETWORK_Y + 14.3)

# fb_inv: bottom of Rfb_0, Clead_inv's top plate and the right edge
head = rfb_0[0]
rect("Metal1", head.left, INV_NETWORK_Y - 1.5, head.right, head.top)
rect("Metal1", head.left, INV_NETWORK_Y - 1.5, RIGHT, INV_NETWORK_Y - 1.1)
rect("Metal1", CENTER + 22.6, INV_NETWORK_Y - 1.5, CENTER + 24.24, CLEAD_INV_Y + 6.64)
via(CENTER + 22.6, CLEAD_INV_Y + 5.0, CENTER + 24.24, CLEAD_INV_Y + 6.64, "Metal1", "TopMetal1")
rect("TopMetal1", CLEAD_INV_X + 13.0, CLEAD_INV_Y + 5.0, CENTER + 24.24, CLEAD_INV_Y + 6.64)
label("fb_inv", "Metal1", RIGHT - 1.0, INV_NETWORK_Y - 1.3)

# tail: pair sources and well taps, XMtail drains down the centre line
rect("Metal1", PAIR_TAPS[0] + 0.08, GAIN_PAIR_Y - 0.85, PAIR_TAPS[-1] + 0.92, GAIN_PAIR_Y - 0.25)
for x in PAIR_TAPS:
    rect("Metal1", x + 0.08, GAIN_PAIR_Y - 0.85, x + 0.92, GAIN_PAIR_Y + 0.3)
via(CENTER - 0.4, GAIN_PAIR_Y + 8.7, CENTER + 0.4, GAIN_PAIR_Y + 9.7, "Metal1", "Metal4")
rect("Metal4", CENTER - 0.4, GAIN_PAIR_Y + 8.7, CENTER + 0.4, TAIL_Y - 0.25)
via(CENTER - 0.4, TAIL_Y - 0.85, CENTER + 0.4, TAIL_Y - 0.25, "Metal1", "Metal4")

# tail_inv: the same for the inverter, XMtail_inv drains up the centre line
rect("Metal1", INV_PAIR_TAPS[0] + 0.08, INV_PAIR_Y + 10.25, INV_PAIR_TAPS[-1] + 0.92, INV_PAIR_Y + 10.85)
for x in INV_PAIR_TAPS:
    rect("Metal1", x + 0.08, INV_PAIR_Y + 9.7, x + 0.92, INV_PAIR_Y + 10.85)
via(CENTER - 0.4, INV_SUPPLY_Y + 10.25, CENTER + 0.4, INV_SUPPLY_Y + 10.85, "Metal1", "Metal4")
rect("Metal4", CENTER - 0.4, INV_SUPPLY_Y + 10.25, CENTER + 0.4, INV_PAIR_Y + 1.3)
via(CENTER - 0.4, INV_PAIR_Y + 0.3, CENTER + 0.4, INV_PAIR_Y + 1.3, "Metal1", "Metal4")

# mirror: inner drains of the pair, XMcas_diode drains, both mirror gates
fill(span([pair["XMneg_A"], pair["XMneg_B"]], "drain"))
for x in (-12.0, -6.0):
    rect("Metal1", CENTER + x, GAIN_PAIR_Y + 10.25, CENTER + x + 1.0, CASCODE_Y - 0.25)
fill(span([mirror["XMdiode"], mirror["XMmirror"]], "gate"))
via(CENTER - 15.5, CASCODE_Y - 0.85, CENTER - 14.7, CASCODE_Y - 0.25, "Metal1", "Metal3")
rect("Metal3", CENTER - 15.5, CASCODE_Y - 0.85, CENTER - 14.7, MIRROR_Y + 9.75)
rect("Metal3", CENTER - 15.5, MIRROR_Y + 9.15, CENTER - 1.0, MIRROR_Y + 9.75)
via(CENTER - 1.8, MIRROR_Y + 9.15, CENTER - 1.0, MIRROR_Y + 9.75, "Metal1", "Metal3")

# stage1: outer drains of the pair, XMcas_mirror drains, XMdrive gate and Rz
rect("Metal2", CENTER - 41.0, GAIN_PAIR_Y + 11.5, CENTER + 33.48, GAIN_PAIR_Y + 12.0)
for x in (-38.0, -28.0, 26.0, 36.0):
    via(CENTER + x, GAIN_PAIR_Y + 10.25, CENTER + x + 2.0, GAIN_PAIR_Y + 10.85, "Metal1", "Metal2")
    rect("Metal2", CENTER + x, GAIN_PAIR_Y + 10.25, CENTER + x + 2.0, GAIN_PAIR_Y + 12.0)
via(CENTER + 8.0, CASCODE_Y - 0.85, CENTER + 10.0, CASCODE_Y - 0.25, "Metal1", "Metal2")
rect("Metal2", CENTER + 8.0, GAIN_PAIR_Y + 11.5, CENTER + 10.0, CASCODE_Y - 0.25)
via(CENTER + 25.0, CASCODE_Y - 1.25, CENTER + 28.0, CASCODE_Y - 0.65, "Metal1", "Metal2")
rect("Metal2", CENTER + 25.0, GAIN_PAIR_Y + 11.5, CENTER + 28.0, CASCODE_Y - 0.65)
rect("Metal1", rz[0].left, GAIN_PAIR_Y + 11.5, rz[0].right, rz[0].top)
via(rz[0].left, GAIN_PAIR_Y + 11.5, rz[0].right, GAIN_PAIR_Y + 12.0, "Metal1", "Metal2")

# comp: Rz to the top plate of Cc
rect("Metal1", rz[1].left, rz[1].bottom, rz[1].right, CASCODE_Y + 2.44)
via(CENTER + 32.2, CASCODE_Y + 0.8, CENTER + 33.84, CASCODE_Y + 2.44, "Metal1", "TopMetal1")
rect("TopMetal1", CENTER + 32.2, CASCODE_Y + 0.8, CC_X + 1.5, CASCODE_Y + 2.44)

# out: XMdrive and XMload drains, the bottom plate of Cc
via(CENTER + 27.0, CASCODE_Y + 9.75, CENTER + 30.0, CASCODE_Y + 10.35, "Metal1", "Metal5")
rect("Metal3", CENTER + 27.0, CASCODE_Y + 9.75, CENTER + 28.2, LOAD_Y - 0.25)
via(CENTER + 27.0, LOAD_Y - 0.85, CENTER + 28.2, LOAD_Y - 0.25, "Metal1", "Metal3")
rect("Metal5", CENTER + 27.0, CASCODE_Y + 9.75, CC_X, CASCODE_Y + 10.35)
label("out", "Metal5", CENTER + 34.0, CASCODE_Y + 10.05)

# cascode_a and cascode_b: cascode sources up to the mirror drains, beside the tail
for x in (-2.0, 0.8):
    via(CENTER + x, CASCODE_Y + 10.25, CENTER + x + 1.2, CASCODE_Y + 10.85, "Metal1", "Metal2")
    rect("Metal2", CENTER + x, CASCODE_Y + 10.25, CENTER + x + 1.2, MIRROR_Y - 0.25)
    via(CENTER + x, MIRROR_Y - 0.85, CENTER + x + 1.2, MIRROR_Y - 0.25, "Metal1", "Metal2")

# cascode_bias: cascode gates, the diode and foot, XMcas_source drain and Ccas
fill(span([cascode["XMcas_diode"], cascode["XMcas_mirror"]], "gate"))
rect("Metal2", CENTER + 10.8, CASCODE_Y + 11.15, CENTER + 11.4, MIRROR_Y + 9.75)
via(CENTER + 10.8, CASCODE_Y + 11.15, CENTER + 11.4, CASCODE_Y + 11.75, "Metal1", "Metal2")
via(CENTER + 10.8, MIRROR_Y - 0.85, cas_bias["drain"].right, MIRROR_Y - 0.25, "Metal1", "Metal2")
via(CENTER + 10.8, MIRROR_Y + 9.15, cas_bias["gate"].right, MIRROR_Y + 9.75, "Metal1", "Metal2")
bar = cas_foot["gate"]
via(bar.left, bar.bottom, bar.right, bar.top, "Metal1", "Metal2")
rect("Metal2", CENTER + 10.8, bar.bottom, bar.right, bar.top)
rect("Metal2", CENTER + 10.8, MIRROR_Y + 9.15, CENTER + 32.6, MIRROR_Y + 9.75)
rect("Metal2", CENTER + 32.0, MIRROR_Y + 9.15, CENTER + 32.6, LOAD_Y - 0.25)
via(CENTER + 32.0, LOAD_Y - 0.85, cas_source["drain"].right, LOAD_Y - 0.25, "Metal1", "Metal2")
via(CENTER + 32.0, MIRROR_Y + 14.0, CENTER + 33.64, MIRROR_Y + 15.64, "Metal2", "TopMetal1")
rect("TopMetal1", CENTER + 32.0, MIRROR_Y + 14.0, CCAS_X + 1.0, MIRROR_Y + 15.64)

# cascode_foot: diode source to the foot drain
rect("Metal1", cas_bias["source"].left, MIRROR_Y + 8.25, cas_foot["drain"].right, MIRROR_Y + 8.85)

# stage1_inv: outer drains of the inverter pair, XMmirror_inv drain, XMdrive_inv gate and Rz_inv
rect("Metal2", CENTER - 30.4, INV_MIRROR_Y + 13.5, CENTER + 30.4, INV_MIRROR_Y + 14.0)
for x in (-27.0, -21.0, 19.0, 25.0):
    via(CENTER + x, INV_PAIR_Y - 0.85, CENTER + x + 2.0, INV_PAIR_Y - 0.25, "Metal1", "Metal2")
    rect("Metal2", CENTER + x, INV_MIRROR_Y + 13.5, CENTER + x + 2.0, INV_PAIR_Y - 0.25)
via(CENTER + 2.5, INV_MIRROR_Y + 12.25, CENTER + 4.5, INV_MIRROR_Y + 12.85, "Metal1", "Metal2")
rect("Metal2", CENTER + 2.5, INV_MIRROR_Y + 12.25, CENTER + 4.5, INV_MIRROR_Y + 14.0)
via(CENTER + 15.0, INV_MIRROR_Y + 9.15, CENTER + 17.0, INV_MIRROR_Y + 9.75, "Metal1", "Metal2")
rect("Metal2", CENTER + 15.0, INV_MIRROR_Y + 9.15, CENTER + 17.0, INV_MIRROR_Y + 14.0)
head = rz_inv[1]
rect("Metal1", head.left, head.bottom, head.right, INV_MIRROR_Y + 14.0)
via(head.left, INV_MIRROR_Y + 13.5, head.right, INV_MIRROR_Y + 14.0, "Metal1", "Metal2")

# mirror_inv: inner drains of the inverter pair, the diode and both gates
fill(span([inv_pair["XMneg_inv_A"], inv_pair["XMneg_inv_B"]], "drain"))
rect("Metal1", CENTER - 3.0, INV_MIRROR_Y + 12.25, CENTER - 2.0, INV_PAIR_Y - 0.25)
fill(span([inv_mirror["XMdiode_inv"], inv_mirror["XMmirror_inv"]], "gate"))
rect("Metal2", CENTER - 4.6, INV_MIRROR_Y - 1.75, CENTER - 3.8, INV_MIRROR_Y + 12.85)
via(CENTER - 4.6, INV_MIRROR_Y - 1.75, CENTER - 3.8, INV_MIRROR_Y - 1.15, "Metal1", "Metal2")
via(CENTER - 4.6, INV_MIRROR_Y + 12.25, CENTER - 3.8, INV_MIRROR_Y + 12.85, "Metal1", "Metal2")

# comp_inv: Rz_inv to the top plate of Cc_inv
head = rz_inv[0]
rect("Metal1", head.left, INV_SUPPLY_Y + 15.1, head.right, head.top)
via(CENTER + 20.5, INV_SUPPLY_Y + 15.1, CENTER + 22.14, INV_SUPPLY_Y + 16.74, "Metal1", "TopMetal1")
rect("TopMetal1", CENTER + 20.5, INV_SUPPLY_Y + 15.1, CC_INV_X + 1.5, INV_SUPPLY_Y + 16.74)

# out_inv: XMdrive_inv and XMload_inv drains, the bottom plate of Cc_inv
rect("Metal2", CENTER + 15.0, INV_SUPPLY_Y + 10.25, CENTER + 17.5, INV_MIRROR_Y - 0.25)
via(CENTER + 15.0, INV_SUPPLY_Y + 10.25, CENTER + 17.5, INV_SUPPLY_Y + 10.85, "Metal1", "Metal2")
via(CENTER + 15.0, INV_MIRROR_Y - 0.85, CENTER + 17.5, INV_MIRROR_Y - 0.25, "Metal1", "Metal2")
via(CENTER + 24.0, INV_SUPPLY_Y + 10.25, CENTER + 27.5, INV_SUPPLY_Y + 10.85, "Metal1", "Metal5")
rect("Metal5", CENTER + 24.0, INV_SUPPLY_Y + 10.25, CC_INV_X, INV_SUPPLY_Y + 10.85)
label("out_inv", "Metal5", CENTER + 33.0, INV_SUPPLY_Y + 10.55)

# vss: substrate taps joined at the left, NMOS sources and dummies to the nearest tap
rect("Metal1", CENTER - 49.0, INV_SUPPLY_Y + 13.8, CENTER - 48.2, MIRROR_Y + 11.4)
fill(span(list(mirror.values()), "source"))
for name in ("dummy_left", "dummy_right"):
    bar = cascode[name]["gate"]
    rect("Metal1", bar.left, bar.top - 0.1, bar.right, CASCODE_Y + 12.6)
    bar = mirror[name]["gate"]
    rect("Metal1", bar.left, bar.top - 0.1, bar.right, MIRROR_Y + 10.6)
    bar = inv_mirror[name]["gate"]
    rect("Metal1", bar.left, INV_SUPPLY_Y + 14.6, bar.right, bar.bottom + 0.1)
rect("Metal1", CENTER + 30.0, CASCODE_Y - 0.35, CENTER + 31.3, CASCODE_Y + 0.25)
rect("Metal1", CENTER + 30.5, CASCODE_Y - 0.35, CENTER + 31.3, MIRROR_Y + 12.4)
via(CENTER + 30.5, MIRROR_Y + 11.6, CENTER + 31.3, MIRROR_Y + 12.4, "Metal1", "Metal5")
rect("Metal5", CENTER + 30.5, MIRROR_Y + 11.6, CCAS_X, MIRROR_Y + 12.4)
bar = cas_foot["source"]
rect("Metal1", bar.right - 0.1, bar.bottom, CENTER + 16.9, bar.top)
rect("Metal1", CENTER + 16.3, bar.bottom, CENTER + 16.9, MIRROR_Y + 10.6)
fill(span(list(inv_mirror.values()), "source"))
bar = xmdrive_inv["source"]
rect("Metal1", bar.right - 0.1, bar.bottom, CENTER + 19.3, bar.top)
rect("Metal1", CENTER + 18.7, INV_SUPPLY_Y + 14.6, CENTER + 19.3, bar.top)
label("vss", "Metal1", CENTER - 30.0, INV_SUPPLY_Y + 14.3)

# vdd: source rails to the well taps, and on Metal5 to the bottom plates of the bias filters
rect("Metal1", CENTER - 46.6, MIRROR_Y + 13.0, CENTER - 45.8, LOAD_Y + 14.15)
rect("Metal1", CENTER - 46.6, TAIL_Y + 10.25, xmtail["source"].right, TAIL_Y + 10.85)
rect("Metal1", CENTER - 46.6, LOAD_Y + 10.25, CENTER + 33.6, LOAD_Y + 10.85)
rect("Metal1", CENTER + 32.9, LOAD_Y + 10.25, CENTER + 33.6, LOAD_Y + 13.3)
for device in (moff_tail, moff_load):
    bar = device["source"]
    rect("Metal1", CENTER - 46.6, bar.bottom, bar.right, bar.top)
rect("Metal1", CENTER - 46.0, INV_SUPPLY_Y - 0.85, xmload_inv["source"].right, INV_SUPPLY_Y - 0.25)
rect("Metal1", CENTER - 46.0, INV_SUPPLY_Y - 0.85, CENTER - 45.2, INV_SUPPLY_Y + 12.4)
rect("Metal1", CENTER + 28.6, INV_SUPPLY_Y - 0.85, CENTER + 29.4, INV_SUPPLY_Y + 12.4)
via(CENTER - 46.6, TAIL_Y + 4.0, CENTER - 45.8, TAIL_Y + 5.0, "Metal1", "Metal5")
via(CENTER - 46.0, INV_SUPPLY_Y + 3.0, CENTER - 45.2, INV_SUPPLY_Y + 4.0, "Metal1", "Metal5")
rect("Metal5", CENTER - 52.5, TAIL_Y + 4.0, CENTER - 45.8, TAIL_Y + 5.0)
rect("Metal5", CENTER - 52.5, INV_SUPPLY_Y + 3.0, CENTER - 45.2, INV_SUPPLY_Y + 4.0)
rect("Metal5", CENTER - 52.5, INV_SUPPLY_Y + 3.0, CENTER - 51.5, TAIL_Y + 5.0)
label("vdd", "Metal1", CENTER - 46.2, TAIL_Y + 8.0)

# bias_tail: Rbias_tail, Cbias_tail, both tail gates and the switch, up the left edge on Metal4
head = rbias_tail[0]
rect("Metal1", head.left, INV_SUPPLY_Y - 4.2, CENTER - 1.0, INV_SUPPLY_Y - 3.6)
via(CENTER - 2.0, INV_SUPPLY_Y - 4.2, CENTER - 1.0, INV_SUPPLY_Y - 3.6, "Metal1", "Metal2")
rect("Metal2", CENTER - 2.0, INV_SUPPLY_Y - 4.2, CENTER - 1.0, INV_SUPPLY_Y - 1.15)
via(CENTER - 2.0, INV_SUPPLY_Y - 1.75, CENTER - 1.0, INV_SUPPLY_Y - 1.15, "Metal1", "Metal2")
via(CENTER - 49.8, INV_SUPPLY_Y - 4.2, CENTER - 49.0, INV_SUPPLY_Y - 3.6, "Metal1", "Metal4")
rect("Metal4", CENTER - 49.8, INV_SUPPLY_Y - 4.2, CENTER - 49.0, TAIL_Y + 11.75)
rect("Metal1", CENTER - 44.0, TAIL_Y + 11.15, xmtail["gate"].right, TAIL_Y + 11.75)
bar = moff_tail["drain"]
rect("Metal1", bar.left, TAIL_Y + 11.65, bar.right, bar.bottom)
via(CENTER - 44.0, TAIL_Y + 11.15, CENTER - 43.0, TAIL_Y + 11.75, "Metal1", "Metal3")
rect("Metal3", CENTER - 49.8, TAIL_Y + 11.15, CENTER - 43.0, TAIL_Y + 11.75)
via(CENTER - 49.8, TAIL_Y + 11.15, CENTER - 49.0, TAIL_Y + 11.75, "Metal3", "Metal4")
via(CENTER - 50.2, INV_SUPPLY_Y + 78.0, CENTER - 48.56, INV_SUPPLY_Y + 79.64, "Metal4", "TopMetal1")
rect("TopMetal1", CAP_X + 35.0, INV_SUPPLY_Y + 78.0, CENTER - 48.56, INV_SUPPLY_Y + 79.64)

# bias_load: Rbias, Cbias, XMload and XMcas_source gates and the switch
rect("Metal1", CENTER - 44.0, LOAD_Y + 11.15, cas_source["gate"].right, LOAD_Y + 11.75)
bar = moff_load["drain"]
rect("Metal1", bar.left, LOAD_Y + 11.65, bar.right, bar.bottom)
via(CENTER - 44.0, LOAD_Y + 11.15, CENTER - 43.0, LOAD_Y + 11.75, "Metal1", "Metal3")
rect("Metal3", RES_X[2], LOAD_Y + 11.15, CENTER - 43.0, LOAD_Y + 11.75)
head = rbias[1]
rect("Metal1", head.left, LOAD_Y + 11.15, head.right, head.top)
via(head.left, LOAD_Y + 11.15, head.right, LOAD_Y + 11.75, "Metal1", "Metal3")
via(CENTER - 71.0, LOAD_Y + 10.11, CENTER - 69.36, LOAD_Y + 11.75, "Metal3", "TopMetal1")
rect("TopMetal1", CENTER - 71.0, CBIAS_Y + 35.0, CENTER - 69.36, LOAD_Y + 11.75)

# bias_load_inv: Rbias_inv, Cbias_inv, XMload_inv gates and the switch
head = rbias_inv[0]
rect("Metal1", head.left, INV_SUPPLY_Y - 3.0, CENTER + 9.0, INV_SUPPLY_Y - 2.4)
rect("Metal1", CENTER + 8.0, INV_SUPPLY_Y - 3.0, CENTER + 9.0, INV_SUPPLY_Y - 1.15)
bar = moff_load_inv["drain"]
rect("Metal1", bar.right - 0.1, bar.bottom, CENTER - 41.6, bar.top)
via(CENTER - 42.2, bar.bottom, CENTER - 41.6, bar.top, "Metal1", "Metal2")
rect("Metal2", CENTER - 42.2, INV_SUPPLY_Y - 3.0, CENTER - 41.6, bar.top)
via(CENTER - 42.2, INV_SUPPLY_Y - 3.0, CENTER - 41.6, INV_SUPPLY_Y - 2.4, "Metal1", "Metal2")
via(CENTER - 71.0, INV_SUPPLY_Y - 3.0, CENTER - 69.36, INV_SUPPLY_Y - 1.36, "Metal1", "TopMetal1")
rect("TopMetal1", CENTER - 71.0, INV_SUPPLY_Y - 3.0, CENTER - 69.36, CBIAS_INV_Y + 1.0)

# en: the three switch gates, down the left side to the lower edge
EN_X = CENTER - 51.0
rect("Metal2", EN_X, INV_SUPPLY_Y - 6.0, EN_X + 0.6, LOAD_Y + 15.05)
for device in (moff_load_inv, moff_tail, moff_load):
    bar = device["gate"]
    via(bar.left, bar.bottom, bar.right, bar.top, "Metal1", "Metal2")
    rect("Metal2", EN_X, bar.bottom, bar.right, bar.top)
label("en", "Metal2", EN_X + 0.3, INV_SUPPLY_Y - 5.5)

# pbias: upper ends of Rbias_tail and Rbias_inv, lower end of Rbias, down the left edge
PBIAS_X = CENTER - 98.5
rect("Metal2", PBIAS_X, INV_SUPPLY_Y - 6.0, PBIAS_X + 0.6, rbias_inv[1].top)
for head in (rbias_tail[1], rbias_inv[1], rbias[0]):
    via(head.left, head.bottom, head.right, head.top, "Metal1", "Metal2")
    rect("Metal2", PBIAS_X, head.bottom, head.right, head.top)
label("pbias", "Metal2", PBIAS_X + 0.3, INV_SUPPLY_Y - 5.5)

cell.write()
