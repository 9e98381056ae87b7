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
C = 100.0
YV = 6.0            # inverter supply row
YM2 = YV + 17.1     # inverter mirror row
YQ = YM2 + 15.5     # inverter pair
YRI = YQ + 15.0     # inverter network row
YRG = YRI + 13.0    # gain network row
YP = YRG + 13.8     # gain pair
YC = YP + 13.5      # cascode row
YM = YC + 14.9      # mirror row
YA = YM + 15.4      # tail row
YB = YA + 13.2      # load row

# ---------------------------------------------------------------- devices

# gain network, D R2 R2 R2 R2 R2 R1 R2 R2 R2 R2 R2 D on a 2 um pitch, fb at the right end
r2 = {}
r2["R2_0"] = resistor("rppd", C + 9.5, YRG, 1.0, 9.4)
r2["R2_1"] = resistor("rppd", C + 7.5, YRG, 1.0, 9.4)
r2["R2_2"] = resistor("rppd", C + 5.5, YRG, 1.0, 9.4)
r2["R2_3"] = resistor("rppd", C + 3.5, YRG, 1.0, 9.4)
r2["R2_4"] = resistor("rppd", C + 1.5, YRG, 1.0, 9.4)
r1 = resistor("rppd", C - 0.5, YRG, 1.0, 9.4)
r2["R2_9"] = resistor("rppd", C - 2.5, YRG, 1.0, 9.4)
r2["R2_8"] = resistor("rppd", C - 4.5, YRG, 1.0, 9.4)
r2["R2_7"] = resistor("rppd", C - 6.5, YRG, 1.0, 9.4)
r2["R2_6"] = resistor("rppd", C - 8.5, YRG, 1.0, 9.4)
r2["R2_5"] = resistor("rppd", C - 10.5, YRG, 1.0, 9.4)
gain_dummies = [resistor("rppd", C + x, YRG, 1.0, 9.4) for x in (-12.5, 11.5)]

# inverter network in its own row, Rin Rfb Rfb Rin with dummies
rin_1 = resistor("rppd", C - 3.5, YRI, 1.0, 9.4)
rfb_1 = resistor("rppd", C - 1.5, YRI, 1.0, 9.4)
rfb_0 = resistor("rppd", C + 0.5, YRI, 1.0, 9.4)
rin_0 = resistor("rppd", C + 2.5, YRI, 1.0, 9.4)
inverter_dummies = [resistor("rppd", C + x, YRI, 1.0, 9.4) for x in (-5.5, 4.5)]

# gain pair, ABBA with dummies, gates down toward sum; a well tap beside every half
pair = {}
for name, x, ng in [("dummy_left", -44.8, 2), ("XMpos_A", -41.94, 24), ("XMneg_A", -20.32, 24),
                    ("XMneg_B", 1.3, 24), ("XMpos_B", 22.92, 24), ("dummy_right", 42.94, 2)]:
    pair[name] = mos("pmos", C + x, YP, 10.0 * ng, 0.4, ng, flip=True,
                     tie="all" if name.startswith("dummy") else "")
PAIR_TAPS = [C - 46.6, C - 22.12, C - 0.5, C + 21.12, C + 45.6]
for x in PAIR_TAPS:
    place("ntap1", x, YP + 0.2, w="1u", l="9.6u")
rect("NWell", C - 47.1, YP - 2.2, C + 47.1, YP + 11.2)

# inverter pair, the same pattern mirrored, gates up toward sum_inv
inv_pair = {}
for name, x, ng in [("dummy_left", -34.56, 2), ("XMpos_inv_A", -30.5, 10), ("XMneg_inv_A", -15.4, 10),
                    ("XMneg_inv_B", 1.3, 10), ("XMpos_inv_B", 16.4, 10), ("dummy_right", 31.5, 2)]:
    inv_pair[name] = mos("pmos", C + x, YQ, 10.0 * ng, 1.0, ng,
                         tie="all" if name.startswith("dummy") else "")
INV_PAIR_TAPS = [C - 36.36, C - 0.5, C + 35.36]
for x in INV_PAIR_TAPS:
    place("ntap1", x, YQ + 0.2, w="1u", l="9.6u")
rect("NWell", C - 36.9, YQ - 1.2, C + 36.9, YQ + 12.2)

# cascodes side by side on the centre line, drains down toward the pair
cascode = {}
for name, x, w, ng in [("dummy_left", -19.78, 20.0, 2), ("XMcas_diode", -17.12, 240.0, 24),
                       ("XMcas_mirror", 0.5, 240.0, 24), ("dummy_right", 18.12, 20.0, 2)]:
    cascode[name] = mos("nmos", C + x, YC, w, 0.3, ng, tie="all" if name.startswith("dummy") else "")
xmdrive = mos("nmos", C + 23.0, YC + 0.5, 45.0, 1.0, 5, flip=True)
rz = resistor("rppd", C + 32.5, YC - 1.0, 1.0, 1.17)

# mirror on the same centre line, the cascode bias beside it
mirror = {}
for name, x in [("dummy_left", -4.82), ("XMdiode", -2.16), ("XMmirror", 0.5), ("dummy_right", 3.16)]:
    mirror[name] = mos("nmos", C + x, YM, 16.0, 0.3, 2, tie="all" if name.startswith("dummy") else "")
cas_bias = mos("nmos", C + 12.0, YM, 8.0, 0.3, 1)
cas_foot = mos("nmos", C + 14.5, YM + 7.5, 0.5, 0.6, 1, flip=True)

# inverter mirror and second stage, drains up toward the pair
inv_mirror = {}
for name, x in [("dummy_left", -10.86), ("XMdiode_inv", -5.18), ("XMmirror_inv", 0.5), ("dummy_right", 6.18)]:
    inv_mirror[name] = mos("nmos", C + x, YM2, 12.0, 4.0, 1, flip=True,
                           tie="all" if name.startswith("dummy") else "")
xmdrive_inv = mos("nmos", C + 14.0, YM2, 24.0, 1.0, 3)
rz_inv = resistor("rppd", C + 21.0, YM2 + 0.5, 1.0, 11.7)

# gain supply well: tail row, load row, switches at the left end
xmtail = mos("pmos", C - 35.0, YA, 620.0, 0.5, 62)
xmload = mos("pmos", C - 12.0, YB, 480.0, 0.5, 48)
cas_source = mos("pmos", C + 31.5, YB, 10.0, 0.5, 1)
moff_tail = mos("pmos", C - 44.0, YA + 12.8, 0.5, 1.0, 1)
moff_load = mos("pmos", C - 44.0, YB + 12.8, 0.5, 1.0, 1)
place("ntap1", C - 46.6, YM + 13.0, w="80.2u", l="1u")
place("ntap1", C - 38.0, YB + 12.3, w="71.6u", l="1u")
rect("NWell", C - 47.0, YM + 12.4, C + 34.0, YB + 15.5)

# inverter supply well, one row with its gates down
xmtail_inv = mos("pmos", C - 4.55, YV, 100.0, 0.5, 10, flip=True)
xmload_inv = mos("pmos", C + 6.0, YV, 250.0, 0.5, 25, flip=True)
moff_load_inv = mos("pmos", C - 44.0, YV, 0.5, 1.0, 1, flip=True)
place("ntap1", C - 45.5, YV + 11.5, w="75u", l="1u")
rect("NWell", C - 46.5, YV - 2.2, C + 30.0, YV + 12.8)

# substrate taps between the NMOS rows
place("ptap1", C - 49.0, YV + 13.8, w="68.3u", l="1u")
place("ptap1", C - 49.0, YC + 12.4, w="80.3u", l="1u")
place("ptap1", C - 49.0, YM + 10.4, w="80.3u", l="1u")

# bias filters at the left edge, each resistor beside its capacitor
RES_X = [C - 96.5, C - 94.0, C - 91.5]
rbias_tail = resistor("rhigh", RES_X[0], YV - 3.5, 1.0, 67.5)
rbias_inv = resistor("rppd", RES_X[1], YV - 2.5, 1.0, 77.57)
rbias = resistor("rppd", RES_X[2], YV + 66.0, 1.0, 77.57)
CAP_X = C - 88.6
CBIAS_INV_Y, CBIAS_TAIL_Y, CBIAS_Y = YV + 20.3, YV + 60.0, YV + 98.3
for y in (CBIAS_INV_Y, CBIAS_TAIL_Y, CBIAS_Y):
    place("cmim", CAP_X, y, w="36.5u", l="36.5u")

# compensation and lead capacitors
CC_X, CC_Y = C + 37.2, YC - 1.1
place("cmim", CC_X, CC_Y, w="25.8u", l="25.8u")
CCAS_X, CCAS_Y = C + 37.2, YC + 26.5
place("cmim", CCAS_X, CCAS_Y, w="18.3u", l="18.3u")
CC_INV_X, CC_INV_Y = C + 37.2, YV + 1.0
place("cmim", CC_INV_X, CC_INV_Y, w="21.85u", l="21.85u")
CLEAD_X, CLEAD_Y = C + 16.1, YRG + 2.3
place("cmim", CLEAD_X, CLEAD_Y, w="7.45u", l="7.45u")
CLEAD_INV_X, CLEAD_INV_Y = C + 7.4, YRI - 2.41
place("cmim", CLEAD_INV_X, CLEAD_INV_Y, w="14u", l="14u")

# ---------------------------------------------------------------- wiring

RIGHT = C + 64.0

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
rect("Metal1", head.left, YRG - 1.9, head.right, head.top)
via(head.left, YRG - 1.9, head.right, YRG - 1.3, "Metal1", "Metal3")
rect("Metal3", 0.5, YRG - 1.9, head.right, YRG - 1.3)
label("in", "Metal3", 1.0, YRG - 1.6)

# sum: R1 and R2_9 up to the inner gates of the pair, Clead's bottom plate
fill(span([pair["XMneg_A"], pair["XMneg_B"]], "gate"))
rect("Metal1", C - 1.3, r1[1].bottom, C - 0.3, YP - 1.15)
via(C - 1.3, YRG + 9.53, C - 0.3, YRG + 10.43, "Metal1", "Metal5")
rect("Metal5", C - 1.3, YRG + 9.53, CLEAD_X - 0.6, YRG + 10.3)

# sum_inv: Rin_1 and Rfb_1 down to the inner gates, Clead_inv's bottom plate
fill(span([inv_pair["XMneg_inv_A"], inv_pair["XMneg_inv_B"]], "gate"))
rect("Metal1", C - 3.48, YQ + 11.15, C - 1.6, rin_1[0].top)
via(C - 3.48, YRI - 1.0, C - 1.6, YRI - 0.13, "Metal1", "Metal5")
rect("Metal5", C - 3.48, YRI - 1.0, CLEAD_INV_X - 0.6, YRI - 0.13)

# vcm: outer gates of both pairs, joined at the left
for x in (-33.0, 31.0):
    via(C + x, YP - 1.75, C + x + 2.0, YP - 1.15, "Metal1", "Metal2")
    rect("Metal2", C + x, YP - 3.0, C + x + 2.0, YP - 1.15)
rect("Metal2", C - 40.2, YP - 3.0, C + 33.0, YP - 2.4)
for x in (-24.5, 22.5):
    via(C + x, YQ + 11.15, C + x + 2.0, YQ + 11.75, "Metal1", "Metal2")
    rect("Metal2", C + x, YQ + 11.15, C + x + 2.0, YQ + 13.0)
rect("Metal2", C - 40.2, YQ + 12.4, C + 24.5, YQ + 13.0)
rect("Metal2", C - 40.2, YQ + 12.4, C - 39.6, YP - 2.4)
label("vcm", "Metal2", C - 39.9, YRI + 5.0)

# fb: top of R2_0, Rin_0, Clead's top plate and the right edge
head = r2["R2_0"][1]
via(head.left, head.bottom, head.right, head.top + 0.37, "Metal1", "Metal2")
rect("Metal2", head.left, head.bottom, C + 14.7, head.top + 0.37)
rect("Metal2", C + 13.9, YRI - 0.43, C + 14.7, head.top + 0.37)
head = rin_0[0]
via(head.left, head.bottom, head.right, head.top, "Metal1", "Metal2")
rect("Metal2", head.left, head.bottom, C + 14.7, head.top)
via(C + 13.06, YRG + 4.0, C + 14.7, YRG + 5.64, "Metal2", "TopMetal1")
rect("TopMetal1", C + 13.06, YRG + 4.0, CLEAD_X + 1.0, YRG + 5.64)
rect("Metal2", C + 13.9, YRI + 14.0, RIGHT, YRI + 14.6)
label("fb", "Metal2", RIGHT - 1.0, YRI + 14.3)

# fb_inv: bottom of Rfb_0, Clead_inv's top plate and the right edge
head = rfb_0[0]
rect("Metal1", head.left, YRI - 1.5, head.right, head.top)
rect("Metal1", head.left, YRI - 1.5, RIGHT, YRI - 1.1)
rect("Metal1", C + 22.6, YRI - 1.5, C + 24.24, CLEAD_INV_Y + 6.64)
via(C + 22.6, CLEAD_INV_Y + 5.0, C + 24.24, CLEAD_INV_Y + 6.64, "Metal1", "TopMetal1")
rect("TopMetal1", CLEAD_INV_X + 13.0, CLEAD_INV_Y + 5.0, C + 24.24, CLEAD_INV_Y + 6.64)
label("fb_inv", "Metal1", RIGHT - 1.0, YRI - 1.3)

# tail: pair sources and well taps, XMtail drains down the centre line
rect("Metal1", PAIR_TAPS[0] + 0.08, YP - 0.85, PAIR_TAPS[-1] + 0.92, YP - 0.25)
for x in PAIR_TAPS:
    rect("Metal1", x + 0.08, YP - 0.85, x + 0.92, YP + 0.3)
via(C - 0.4, YP + 8.7, C + 0.4, YP + 9.7, "Metal1", "Metal4")
rect("Metal4", C - 0.4, YP + 8.7, C + 0.4, YA - 0.25)
via(C - 0.4, YA - 0.85, C + 0.4, YA - 0.25, "Metal1", "Metal4")

# tail_inv: the same for the inverter, XMtail_inv drains up the centre line
rect("Metal1", INV_PAIR_TAPS[0] + 0.08, YQ + 10.25, INV_PAIR_TAPS[-1] + 0.92, YQ + 10.85)
for x in INV_PAIR_TAPS:
    rect("Metal1", x + 0.08, YQ + 9.7, x + 0.92, YQ + 10.85)
via(C - 0.4, YV + 10.25, C + 0.4, YV + 10.85, "Metal1", "Metal4")
rect("Metal4", C - 0.4, YV + 10.25, C + 0.4, YQ + 1.3)
via(C - 0.4, YQ + 0.3, C + 0.4, YQ + 1.3, "Metal1", "Metal4")

# mirror: inner drains of the pair, XMcas_diode drains, both mirror gates
fill(span([pair["XMneg_A"], pair["XMneg_B"]], "drain"))
for x in (-12.0, -6.0):
    rect("Metal1", C + x, YP + 10.25, C + x + 1.0, YC - 0.25)
fill(span([mirror["XMdiode"], mirror["XMmirror"]], "gate"))
via(C - 15.5, YC - 0.85, C - 14.7, YC - 0.25, "Metal1", "Metal3")
rect("Metal3", C - 15.5, YC - 0.85, C - 14.7, YM + 9.75)
rect("Metal3", C - 15.5, YM + 9.15, C - 1.0, YM + 9.75)
via(C - 1.8, YM + 9.15, C - 1.0, YM + 9.75, "Metal1", "Metal3")

# stage1: outer drains of the pair, XMcas_mirror drains, XMdrive gate and Rz
rect("Metal2", C - 41.0, YP + 11.5, C + 33.48, YP + 12.0)
for x in (-38.0, -28.0, 26.0, 36.0):
    via(C + x, YP + 10.25, C + x + 2.0, YP + 10.85, "Metal1", "Metal2")
    rect("Metal2", C + x, YP + 10.25, C + x + 2.0, YP + 12.0)
via(C + 8.0, YC - 0.85, C + 10.0, YC - 0.25, "Metal1", "Metal2")
rect("Metal2", C + 8.0, YP + 11.5, C + 10.0, YC - 0.25)
via(C + 25.0, YC - 1.25, C + 28.0, YC - 0.65, "Metal1", "Metal2")
rect("Metal2", C + 25.0, YP + 11.5, C + 28.0, YC - 0.65)
rect("Metal1", rz[0].left, YP + 11.5, rz[0].right, rz[0].top)
via(rz[0].left, YP + 11.5, rz[0].right, YP + 12.0, "Metal1", "Metal2")

# comp: Rz to the top plate of Cc
rect("Metal1", rz[1].left, rz[1].bottom, rz[1].right, YC + 2.44)
via(C + 32.2, YC + 0.8, C + 33.84, YC + 2.44, "Metal1", "TopMetal1")
rect("TopMetal1", C + 32.2, YC + 0.8, CC_X + 1.5, YC + 2.44)

# out: XMdrive and XMload drains, the bottom plate of Cc
via(C + 27.0, YC + 9.75, C + 30.0, YC + 10.35, "Metal1", "Metal5")
rect("Metal3", C + 27.0, YC + 9.75, C + 28.2, YB - 0.25)
via(C + 27.0, YB - 0.85, C + 28.2, YB - 0.25, "Metal1", "Metal3")
rect("Metal5", C + 27.0, YC + 9.75, CC_X, YC + 10.35)
label("out", "Metal5", C + 34.0, YC + 10.05)

# cascode_a and cascode_b: cascode sources up to the mirror drains, beside the tail
for x in (-2.0, 0.8):
    via(C + x, YC + 10.25, C + x + 1.2, YC + 10.85, "Metal1", "Metal2")
    rect("Metal2", C + x, YC + 10.25, C + x + 1.2, YM - 0.25)
    via(C + x, YM - 0.85, C + x + 1.2, YM - 0.25, "Metal1", "Metal2")

# cascode_bias: cascode gates, the diode and foot, XMcas_source drain and Ccas
fill(span([cascode["XMcas_diode"], cascode["XMcas_mirror"]], "gate"))
rect("Metal2", C + 10.8, YC + 11.15, C + 11.4, YM + 9.75)
via(C + 10.8, YC + 11.15, C + 11.4, YC + 11.75, "Metal1", "Metal2")
via(C + 10.8, YM - 0.85, cas_bias["drain"].right, YM - 0.25, "Metal1", "Metal2")
via(C + 10.8, YM + 9.15, cas_bias["gate"].right, YM + 9.75, "Metal1", "Metal2")
bar = cas_foot["gate"]
via(bar.left, bar.bottom, bar.right, bar.top, "Metal1", "Metal2")
rect("Metal2", C + 10.8, bar.bottom, bar.right, bar.top)
rect("Metal2", C + 10.8, YM + 9.15, C + 32.6, YM + 9.75)
rect("Metal2", C + 32.0, YM + 9.15, C + 32.6, YB - 0.25)
via(C + 32.0, YB - 0.85, cas_source["drain"].right, YB - 0.25, "Metal1", "Metal2")
via(C + 32.0, YM + 14.0, C + 33.64, YM + 15.64, "Metal2", "TopMetal1")
rect("TopMetal1", C + 32.0, YM + 14.0, CCAS_X + 1.0, YM + 15.64)

# cascode_foot: diode source to the foot drain
rect("Metal1", cas_bias["source"].left, YM + 8.25, cas_foot["drain"].right, YM + 8.85)

# stage1_inv: outer drains of the inverter pair, XMmirror_inv drain, XMdrive_inv gate and Rz_inv
rect("Metal2", C - 30.4, YM2 + 13.5, C + 30.4, YM2 + 14.0)
for x in (-27.0, -21.0, 19.0, 25.0):
    via(C + x, YQ - 0.85, C + x + 2.0, YQ - 0.25, "Metal1", "Metal2")
    rect("Metal2", C + x, YM2 + 13.5, C + x + 2.0, YQ - 0.25)
via(C + 2.5, YM2 + 12.25, C + 4.5, YM2 + 12.85, "Metal1", "Metal2")
rect("Metal2", C + 2.5, YM2 + 12.25, C + 4.5, YM2 + 14.0)
via(C + 15.0, YM2 + 9.15, C + 17.0, YM2 + 9.75, "Metal1", "Metal2")
rect("Metal2", C + 15.0, YM2 + 9.15, C + 17.0, YM2 + 14.0)
head = rz_inv[1]
rect("Metal1", head.left, head.bottom, head.right, YM2 + 14.0)
via(head.left, YM2 + 13.5, head.right, YM2 + 14.0, "Metal1", "Metal2")

# mirror_inv: inner drains of the inverter pair, the diode and both gates
fill(span([inv_pair["XMneg_inv_A"], inv_pair["XMneg_inv_B"]], "drain"))
rect("Metal1", C - 3.0, YM2 + 12.25, C - 2.0, YQ - 0.25)
fill(span([inv_mirror["XMdiode_inv"], inv_mirror["XMmirror_inv"]], "gate"))
rect("Metal2", C - 4.6, YM2 - 1.75, C - 3.8, YM2 + 12.85)
via(C - 4.6, YM2 - 1.75, C - 3.8, YM2 - 1.15, "Metal1", "Metal2")
via(C - 4.6, YM2 + 12.25, C - 3.8, YM2 + 12.85, "Metal1", "Metal2")

# comp_inv: Rz_inv to the top plate of Cc_inv
head = rz_inv[0]
rect("Metal1", head.left, YV + 15.1, head.right, head.top)
via(C + 20.5, YV + 15.1, C + 22.14, YV + 16.74, "Metal1", "TopMetal1")
rect("TopMetal1", C + 20.5, YV + 15.1, CC_INV_X + 1.5, YV + 16.74)

# out_inv: XMdrive_inv and XMload_inv drains, the bottom plate of Cc_inv
rect("Metal2", C + 15.0, YV + 10.25, C + 17.5, YM2 - 0.25)
via(C + 15.0, YV + 10.25, C + 17.5, YV + 10.85, "Metal1", "Metal2")
via(C + 15.0, YM2 - 0.85, C + 17.5, YM2 - 0.25, "Metal1", "Metal2")
via(C + 24.0, YV + 10.25, C + 27.5, YV + 10.85, "Metal1", "Metal5")
rect("Metal5", C + 24.0, YV + 10.25, CC_INV_X, YV + 10.85)
label("out_inv", "Metal5", C + 33.0, YV + 10.55)

# vss: substrate taps joined at the left, NMOS sources and dummies to the nearest tap
rect("Metal1", C - 49.0, YV + 13.8, C - 48.2, YM + 11.4)
fill(span(list(mirror.values()), "source"))
for name in ("dummy_left", "dummy_right"):
    bar = cascode[name]["gate"]
    rect("Metal1", bar.left, bar.top - 0.1, bar.right, YC + 12.6)
    bar = mirror[name]["gate"]
    rect("Metal1", bar.left, bar.top - 0.1, bar.right, YM + 10.6)
    bar = inv_mirror[name]["gate"]
    rect("Metal1", bar.left, YV + 14.6, bar.right, bar.bottom + 0.1)
rect("Metal1", C + 30.0, YC - 0.35, C + 31.3, YC + 0.25)
rect("Metal1", C + 30.5, YC - 0.35, C + 31.3, YM + 12.4)
via(C + 30.5, YM + 11.6, C + 31.3, YM + 12.4, "Metal1", "Metal5")
rect("Metal5", C + 30.5, YM + 11.6, CCAS_X, YM + 12.4)
bar = cas_foot["source"]
rect("Metal1", bar.right - 0.1, bar.bottom, C + 16.9, bar.top)
rect("Metal1", C + 16.3, bar.bottom, C + 16.9, YM + 10.6)
fill(span(list(inv_mirror.values()), "source"))
bar = xmdrive_inv["source"]
rect("Metal1", bar.right - 0.1, bar.bottom, C + 19.3, bar.top)
rect("Metal1", C + 18.7, YV + 14.6, C + 19.3, bar.top)
label("vss", "Metal1", C - 30.0, YV + 14.3)

# vdd: source rails to the well taps, and on Metal5 to the bottom plates of the bias filters
rect("Metal1", C - 46.6, YM + 13.0, C - 45.8, YB + 14.15)
rect("Metal1", C - 46.6, YA + 10.25, xmtail["source"].right, YA + 10.85)
rect("Metal1", C - 46.6, YB + 10.25, C + 33.6, YB + 10.85)
rect("Metal1", C + 32.9, YB + 10.25, C + 33.6, YB + 13.3)
for device in (moff_tail, moff_load):
    bar = device["source"]
    rect("Metal1", C - 46.6, bar.bottom, bar.right, bar.top)
rect("Metal1", C - 46.0, YV - 0.85, xmload_inv["source"].right, YV - 0.25)
rect("Metal1", C - 46.0, YV - 0.85, C - 45.2, YV + 12.4)
rect("Metal1", C + 28.6, YV - 0.85, C + 29.4, YV + 12.4)
via(C - 46.6, YA + 4.0, C - 45.8, YA + 5.0, "Metal1", "Metal5")
via(C - 46.0, YV + 3.0, C - 45.2, YV + 4.0, "Metal1", "Metal5")
rect("Metal5", C - 52.5, YA + 4.0, C - 45.8, YA + 5.0)
rect("Metal5", C - 52.5, YV + 3.0, C - 45.2, YV + 4.0)
rect("Metal5", C - 52.5, YV + 3.0, C - 51.5, YA + 5.0)
label("vdd", "Metal1", C - 46.2, YA + 8.0)

# bias_tail: Rbias_tail, Cbias_tail, both tail gates and the switch, up the left edge on Metal4
head = rbias_tail[0]
rect("Metal1", head.left, YV - 4.2, C - 1.0, YV - 3.6)
via(C - 2.0, YV - 4.2, C - 1.0, YV - 3.6, "Metal1", "Metal2")
rect("Metal2", C - 2.0, YV - 4.2, C - 1.0, YV - 1.15)
via(C - 2.0, YV - 1.75, C - 1.0, YV - 1.15, "Metal1", "Metal2")
via(C - 49.8, YV - 4.2, C - 49.0, YV - 3.6, "Metal1", "Metal4")
rect("Metal4", C - 49.8, YV - 4.2, C - 49.0, YA + 11.75)
rect("Metal1", C - 44.0, YA + 11.15, xmtail["gate"].right, YA + 11.75)
bar = moff_tail["drain"]
rect("Metal1", bar.left, YA + 11.65, bar.right, bar.bottom)
via(C - 44.0, YA + 11.15, C - 43.0, YA + 11.75, "Metal1", "Metal3")
rect("Metal3", C - 49.8, YA + 11.15, C - 43.0, YA + 11.75)
via(C - 49.8, YA + 11.15, C - 49.0, YA + 11.75, "Metal3", "Metal4")
via(C - 50.2, YV + 78.0, C - 48.56, YV + 79.64, "Metal4", "TopMetal1")
rect("TopMetal1", CAP_X + 35.0, YV + 78.0, C - 48.56, YV + 79.64)

# bias_load: Rbias, Cbias, XMload and XMcas_source gates and the switch
rect("Metal1", C - 44.0, YB + 11.15, cas_source["gate"].right, YB + 11.75)
bar = moff_load["drain"]
rect("Metal1", bar.left, YB + 11.65, bar.right, bar.bottom)
via(C - 44.0, YB + 11.15, C - 43.0, YB + 11.75, "Metal1", "Metal3")
rect("Metal3", RES_X[2], YB + 11.15, C - 43.0, YB + 11.75)
head = rbias[1]
rect("Metal1", head.left, YB + 11.15, head.right, head.top)
via(head.left, YB + 11.15, head.right, YB + 11.75, "Metal1", "Metal3")
via(C - 71.0, YB + 10.11, C - 69.36, YB + 11.75, "Metal3", "TopMetal1")
rect("TopMetal1", C - 71.0, CBIAS_Y + 35.0, C - 69.36, YB + 11.75)

# bias_load_inv: Rbias_inv, Cbias_inv, XMload_inv gates and the switch
head = rbias_inv[0]
rect("Metal1", head.left, YV - 3.0, C + 9.0, YV - 2.4)
rect("Metal1", C + 8.0, YV - 3.0, C + 9.0, YV - 1.15)
bar = moff_load_inv["drain"]
rect("Metal1", bar.right - 0.1, bar.bottom, C - 41.6, bar.top)
via(C - 42.2, bar.bottom, C - 41.6, bar.top, "Metal1", "Metal2")
rect("Metal2", C - 42.2, YV - 3.0, C - 41.6, bar.top)
via(C - 42.2, YV - 3.0, C - 41.6, YV - 2.4, "Metal1", "Metal2")
via(C - 71.0, YV - 3.0, C - 69.36, YV - 1.36, "Metal1", "TopMetal1")
rect("TopMetal1", C - 71.0, YV - 3.0, C - 69.36, CBIAS_INV_Y + 1.0)

# en: the three switch gates, down the left side to the lower edge
EN_X = C - 51.0
rect("Metal2", EN_X, YV - 6.0, EN_X + 0.6, YB + 15.05)
for device in (moff_load_inv, moff_tail, moff_load):
    bar = device["gate"]
    via(bar.left, bar.bottom, bar.right, bar.top, "Metal1", "Metal2")
    rect("Metal2", EN_X, bar.bottom, bar.right, bar.top)
label("en", "Metal2", EN_X + 0.3, YV - 5.5)

# pbias: upper ends of Rbias_tail and Rbias_inv, lower end of Rbias, down the left edge
PBIAS_X = C - 98.5
rect("Metal2", PBIAS_X, YV - 6.0, PBIAS_X + 0.6, rbias_inv[1].top)
for head in (rbias_tail[1], rbias_inv[1], rbias[0]):
    via(head.left, head.bottom, head.right, head.top, "Metal1", "Metal2")
    rect("Metal2", PBIAS_X, head.bottom, head.right, head.top)
label("pbias", "Metal2", PBIAS_X + 0.3, YV - 5.5)

cell.write()
