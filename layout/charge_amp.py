#!/usr/bin/env python3
"""Layout of the charge amplifier core with CI and R, written to build/gds/charge_amp.gds."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, span  # noqa: E402

cell = Drawing("charge_amp")
rect, fill, place, cuts, via, label = cell.rect, cell.fill, cell.place, cell.cuts, cell.via, cell.label
mos, resistor = cell.mos, cell.resistor


# ---------------------------------------------------------------- devices

# input pair, ABBA with dummies, gates down toward the summing node
PAIR_PITCH = 0.22 + 0.38
pair = {}
x = 3.0
for name, ng in [("dummy_left", 2), ("XM1A", 72), ("XM2A", 72), ("XM2B", 72), ("XM1B", 72), ("dummy_right", 2)]:
    pair[name] = mos("pmos", x, 6.0, 5.0 * ng, 0.22, ng, flip=True, tie="all" if name.startswith("dummy") else "")
    x += ng * PAIR_PITCH + 1.3
PAIR_END = x - 1.0
CENTER = (pair["XM2A"]["source"].right + pair["XM2B"]["source"].left) / 2

# mirror load on the same centre line, drains down toward the pair
mirror = {}
MIRROR_LEFT = CENTER - (2 * 7.06 + 4 * 13.82 + 5 * 1.0) / 2
x = MIRROR_LEFT
for name, ng in [("dummy_left", 2), ("XM3_1", 4), ("XM4_1", 4), ("XM4_2", 4), ("XM3_2", 4), ("dummy_right", 2)]:
    mirror[name] = mos("nmos", x, 17.0, 10.0 * ng, 3.0, ng, tie="all" if name.startswith("dummy") else "")
    x += ng * 3.38 + 0.3 + 1.0
MIRROR_RIGHT = x - 1.0

# second stage NMOS left of the mirror, drains up toward XM6
M5_X = MIRROR_LEFT - 37.0
m5 = mos("nmos", M5_X, 17.0, 90.0, 1.5, 18, flip=True)

# vdd well, five rows: XM6; XM7; XM7 beside Ctail; Ctail beside Cload; Cload
# A tap strip between the third and fourth rows keeps every PMOS within 20 um of a well tie.
m6 = [mos("pmos", 3.0 + i * 45.6, 35.5, 250.0, 0.5, 50) for i in range(2)]
m7 = [mos("pmos", 3.0 + i * 87.16, 44.0, 620.0, 1.0, 62) for i in range(2)]
ctail = [mos("pmos", 3.0, 58.0, 480.0, 1.0, 48, tie="source")]
m7.append(mos("pmos", 70.84, 58.0, 620.0, 1.0, 62))
ctail.append(mos("pmos", 3.0, 74.0, 480.0, 1.0, 48, tie="source"))
cload = [mos("pmos", 70.84, 74.0, 80.0, 10.0, 8, tie="source")]
cload += [mos("pmos", 3.0 + i * 84.64, 88.0, 80.0, 10.0, 8, tie="source") for i in range(2)]
WELL_RIGHT = 179.0

# power-down switches at the right end of the well, beside the tail_gate bar and the load_gate wire
OFF_X = 172.0
moff_tail = mos("pmos", OFF_X, 57.6, 0.5, 1.0, 1)
moff_load = mos("pmos", OFF_X, 74.4, 0.5, 1.0, 1, flip=True)

# resistors: the chain and Rload beside the summing node, Rtail turned along the top edge
CHAIN_X = 190.0
chain = [resistor("rhigh", CHAIN_X + 1.5 * i, 6.0, 0.5, 77.13) for i in range(8)]
rload = resistor("rhigh", 186.0, 77.4, 0.5, 22.0)
rtail = resistor("rhigh", 178.5, 103.5, 0.5, 168.0, rotation=1)
rz = resistor("rppd", MIRROR_RIGHT + 3.0, 17.0, 2.0, 6.0)

# capacitors
CI_X, CI_Y = chain[7][0].left + 4.5, 6.0
place("cmim", CI_X, CI_Y, w="18.2u", l="18.2u")
CC_X, CC_Y = CI_X, 32.0
place("cmim", CC_X, CC_Y, w="40.8u", l="40.8u")

# taps and wells
place("ntap1", 1.0, 1.0, w=f"{PAIR_END:.2f}u", l="1u")
place("ptap1", M5_X - 3.5, 30.0, w=f"{MIRROR_RIGHT - M5_X + 6.0:.2f}u", l="1u")
for y in (32.5, 70.6, 100.6):
    place("ntap1", 1.0, y, w=f"{WELL_RIGHT - 1.5:.2f}u", l="1u")
rect("NWell", 0.5, 0.5, PAIR_END + 1.5, 13.2)
rect("NWell", 0.5, 32.0, WELL_RIGHT, 102.1)

# ---------------------------------------------------------------- wiring


# tail: pair sources and the pair's well tap, XM7 drains
rail = pair["XM1A"]["source"]
rect("Metal1", 1.1, rail.bottom, PAIR_END + 0.9, rail.top)
rect("Metal1", 1.1, 1.1, 2.1, rail.top)
rect("Metal1", PAIR_END - 0.1, 1.1, PAIR_END + 0.9, rail.top)
fill(span(m7[:2], "drain"))
tail_top = m7[2]["drain"]
rect("Metal4", CENTER - 0.4, rail.bottom, CENTER + 0.4, tail_top.top)
via(CENTER - 0.4, rail.bottom, CENTER + 0.4, rail.top, "Metal1", "Metal4")
for bar in (m7[0]["drain"], tail_top):
    via(CENTER - 0.4, bar.bottom, CENTER + 0.4, bar.top, "Metal1", "Metal4")

# sense: outer gates of the pair, on to R0 and CI
gate = pair["XM1A"]["gate"]
SENSE_RIGHT = chain[7][0].left + 2.1
rect("Metal2", gate.left, gate.bottom, SENSE_RIGHT, gate.top)
for name in ("XM1A", "XM1B"):
    bar = pair[name]["gate"]
    via(bar.left, bar.bottom, bar.right, bar.top, "Metal1", "Metal2")
label("sense", "Metal2", PAIR_END + 2.0, gate.center().y)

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
mirror_gate = span([mirror["XM3_1"], mirror["XM4_1"], mirror["XM4_2"], mirror["XM3_2"]], "gate")
fill(mirror_gate)
for name in ("XM3_1", "XM3_2"):
    bar = mirror[name]["drain"]
    x = bar.center().x
    via(x - 0.5, drain.bottom, x + 0.5, drain.top, "Metal2", "Metal3")
    rect("Metal3", x - 0.5, drain.bottom, x + 0.5, mirror_gate.top)
    via(x - 0.5, bar.bottom, x + 0.5, bar.top, "Metal1", "Metal3")
    via(x - 0.5, mirror_gate.bottom, x + 0.5, mirror_gate.top, "Metal1", "Metal3")

# stage1: inner drains of the pair, XM4 drains, XM5 gate and Rz
fill(span([pair["XM2A"], pair["XM2B"]], "drain"))
stage1_drain = span([mirror["XM4_1"], mirror["XM4_2"]], "drain")
fill(stage1_drain)
rect("Metal1", CENTER - 0.5, drain.top, CENTER + 0.5, 13.4)
via(CENTER - 0.5, 12.5, CENTER + 0.5, 13.4, "Metal1", "Metal3")
rect("Metal3", CENTER - 0.5, 12.5, CENTER + 0.5, stage1_drain.top)
via(CENTER - 0.5, stage1_drain.bottom, CENTER + 0.5, stage1_drain.top, "Metal1", "Metal3")
rz_x = rz[0].left
rect("Metal2", M5_X + 7.0, 12.5, rz_x + 1.0, 13.3)
m5_gate = m5["gate"]
via(M5_X + 7.0, 12.5, M5_X + 8.4, 13.3, "Metal2", "Metal3")
rect("Metal3", M5_X + 7.0, 12.5, M5_X + 8.4, m5_gate.top)
via(M5_X + 7.0, m5_gate.bottom, M5_X + 8.4, m5_gate.top, "Metal1", "Metal3")
rect("Metal1", rz_x, 12.5, rz_x + 1.0, rz[0].top)
via(rz_x, 12.5, rz_x + 1.0, 13.3, "Metal1", "Metal2")

# vss: NMOS sources to the substrate tap
source = span(list(mirror.values()), "source")
rect("Metal1", MIRROR_LEFT - 1.5, source.bottom, MIRROR_RIGHT + 1.5, source.top)
rect("Metal1", MIRROR_LEFT - 1.5, source.bottom, MIRROR_LEFT - 0.5, 30.5)
rect("Metal1", MIRROR_RIGHT + 0.5, source.bottom, MIRROR_RIGHT + 1.5, 30.5)
m5_source = m5["source"]
rect("Metal1", M5_X - 3.0, m5_source.bottom, m5_source.right, m5_source.top)
rect("Metal1", M5_X - 3.0, m5_source.bottom, M5_X - 2.0, 30.5)
label("vss", "Metal1", CENTER, 30.5)

# vdd: source rails to the tap strips at both ends of the well
rect("Metal1", 1.1, 32.6, 2.1, 101.5)
rect("Metal1", WELL_RIGHT - 1.7, 32.6, WELL_RIGHT - 0.7, 101.5)
for row in (m6[0], m7[0], m7[2], ctail[1], cload[1]):
    bar = row["source"]
    rect("Metal1", 1.1, bar.bottom, WELL_RIGHT - 0.7, bar.top)
label("vdd", "Metal1", 1.6, 66.0)

# out: XM5 and XM6 drains, the bottom plate of Cc and the port
out_drain = span(m6, "drain")
fill(out_drain)
m5_drain = m5["drain"]
for x in (M5_X + 2.0, M5_X + 6.5, M5_X + 11.0):
    rect("Metal3", x, m5_drain.bottom, x + 1.2, out_drain.top)
    via(x, m5_drain.bottom, x + 1.2, m5_drain.top, "Metal1", "Metal3")
    via(x, out_drain.bottom, x + 1.2, out_drain.top, "Metal1", "Metal3")
via(M5_X + 15.0, out_drain.bottom, M5_X + 16.2, out_drain.top, "Metal1", "Metal5")
rect("Metal5", M5_X + 15.0, 34.45, CC_X + 1.0, 35.45)
label("out", "Metal5", CHAIN_X - 5.0, 34.95)

# comp: Rz to the top plate of Cc, entering clear of the MIM corner
comp_y = rz[1].top + 0.1
rect("Metal1", rz_x, rz[1].bottom, rz_x + 1.0, comp_y + 0.8)
via(rz_x, comp_y, rz_x + 1.0, comp_y + 0.8, "Metal1", "Metal4")
rect("Metal4", rz_x, comp_y, rz_x + 1.0, 27.2)
rect("Metal4", rz_x, 26.2, CC_X + 3.64, 27.2)
via(CC_X + 2.0, 26.2, CC_X + 3.64, 27.84, "Metal4", "TopMetal1")
rect("TopMetal1", CC_X + 2.0, 26.2, CC_X + 3.64, CC_Y + 0.5)

# tail_gate: XM7 gates, Ctail gates and Rtail at the left end
fill(span(m7[:2], "gate"))
fill(span([ctail[0], m7[2]], "gate"))
TAIL_GATE_X = 8.6
rect("Metal3", TAIL_GATE_X, m7[0]["gate"].bottom, TAIL_GATE_X + 1.0, 104.2)
for bar in (m7[0]["gate"], ctail[0]["gate"], ctail[1]["gate"]):
    via(TAIL_GATE_X, bar.bottom, TAIL_GATE_X + 1.0, bar.top, "Metal1", "Metal3")
rect("Metal1", TAIL_GATE_X, 103.3, rtail[0].right, 104.2)
via(TAIL_GATE_X, 103.3, TAIL_GATE_X + 1.0, 104.2, "Metal1", "Metal3")

# load_gate: XM6 gates, Cload gates and Rload at its lower end
fill(span(m6, "gate"))
fill(span(cload[1:], "gate"))
LOAD_GATE_X = 80.0
rect("Metal3", LOAD_GATE_X, m6[0]["gate"].bottom, LOAD_GATE_X + 1.0, cload[1]["gate"].top)
for bar in (m6[0]["gate"], cload[0]["gate"], cload[1]["gate"]):
    via(LOAD_GATE_X, bar.bottom, LOAD_GATE_X + 1.0, bar.top, "Metal1", "Metal3")
via(LOAD_GATE_X, 76.2, LOAD_GATE_X + 1.0, 77.0, "Metal3", "Metal4")
rect("Metal4", LOAD_GATE_X, 76.2, rload[0].right + 0.2, 77.0)
rect("Metal1", rload[0].left - 0.2, 76.2, rload[0].right + 0.2, rload[0].top)
via(rload[0].left - 0.2, 76.2, rload[0].right + 0.2, 77.0, "Metal1", "Metal4")

# power-down: switch drains on the tail_gate bar and the load_gate wire, sources to vdd
bar = moff_tail["drain"]
rect("Metal1", bar.left, m7[1]["gate"].top - 0.1, bar.right, bar.bottom)
bar = moff_load["drain"]
rect("Metal1", bar.left, bar.top - 0.1, bar.right, 77.0)
via(bar.left, 76.2, bar.right, 77.0, "Metal1", "Metal4")
for device in (moff_tail, moff_load):
    bar = device["source"]
    rect("Metal1", bar.left, bar.bottom, WELL_RIGHT - 0.7, bar.top)

# en: switch gates out past the well and up to the top edge, far from sense and fb
EN_X = WELL_RIGHT + 1.5
for device in (moff_tail, moff_load):
    bar = device["gate"]
    via(bar.left, bar.bottom, bar.right, bar.top, "Metal1", "Metal2")
    rect("Metal2", bar.left, bar.bottom, EN_X + 1.0, bar.top)
rect("Metal2", EN_X, moff_tail["gate"].bottom, EN_X + 1.0, 104.2)
label("en", "Metal2", EN_X + 0.5, 102.6)

# pbias: right end of Rtail and upper end of Rload
rect("Metal1", rtail[1].left, 103.3, rload[1].right, 104.2)
rect("Metal1", rload[1].left, rload[1].bottom, rload[1].right, 104.2)
label("pbias", "Metal1", rload[1].center().x, 103.75)

# R chain in series, sense at R0 and fb at R7, both at the lower end
for i in range(7):
    end = 1 if i % 2 == 0 else 0
    a, b = chain[i][end], chain[i + 1][end]
    rect("Metal1", a.left, a.bottom, b.right, a.top)
r0, r7 = chain[0][0], chain[7][0]
rect("Metal1", r0.left, gate.bottom, r0.right, r0.top)
via(r0.left - 0.02, gate.bottom, r0.right + 0.02, gate.top, "Metal1", "Metal2")
rect("Metal1", r7.left, 2.0, r7.right, r7.top)
via(r7.left - 0.2, 2.0, r7.left + 0.8, 3.2, "Metal1", "Metal5")

# fb: bottom plate of CI
rect("Metal5", r7.left - 0.2, 2.0, CI_X, 3.2)
rect("Metal5", CI_X - 0.6, 2.0, CI_X, CI_Y)
label("fb", "Metal5", r7.left + 2.0, 2.6)

# sense: top plate of CI, entering clear of the MIM corners
rect("Metal2", r7.left + 1.1, gate.bottom, SENSE_RIGHT, 11.64)
via(r7.left + 1.1, 10.0, r7.left + 2.74, 11.64, "Metal2", "TopMetal1")
rect("TopMetal1", r7.left + 1.1, 10.0, CI_X + 1.0, 11.64)

cell.write()
