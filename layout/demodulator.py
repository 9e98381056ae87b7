#!/usr/bin/env python3
"""Layout of the transmission-gate commutator, written to build/gds/demodulator.gds."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, mos_width  # noqa: E402

cell = Drawing("demodulator")
rect, place, via, label, mos = cell.rect, cell.place, cell.via, cell.label, cell.mos

# Every x below is an offset from the centre line, which out runs up. The in side is
# drawn at negative offsets and the in_inv side is its mirror image.
CENTER = 12.5
SIDES = ((-1, "in"), (1, "inv"))


def X(offset):
    return CENTER + offset


def device(kind, c, y, w, ng=1, l=0.13, flip=False):
    """A MOS centred on offset c with its diffusion from y up."""
    return mos(kind, X(c) - mos_width(l, ng) / 2, y, w, l, ng, flip=flip)


# ---------------------------------------------------------------- devices

# rows, bottom to top: vss tap, clock band, vdd tap, drive band, vss tap, gates
VSS_LOW, VDD_MID, VSS_HIGH = 1.0, 13.1, 24.5
N1_Y, P1_TOP = 4.1, 11.0
P2_Y, N2_TOP = 16.1, 22.4
TG_Y = 27.6

# clock band: enables at both ends, the clock chain between, on a 2 um column pitch
clock = {}
for name, c, wn, wp in [("en_in_a", -10, 2.0, 2.0), ("en_in_b", -8, 2.0, 2.0),
                        ("bar_a", -6, 2.0, 2.5), ("bar_b", -4, 2.0, 0.5),
                        ("buf", -2, 0.5, 1.0), ("delay1", 0, 0.5, 1.0),
                        ("delay2_a", 2, 1.0, 1.0), ("delay2_b", 4, 1.0, 0.5),
                        ("delay3", 6, 0.5, 1.0),
                        ("en_inv_b", 8, 2.0, 2.0), ("en_inv_a", 10, 2.0, 2.0)]:
    clock[name] = (c, device("nmos", c, N1_Y, wn, flip=True), device("pmos", c, P1_TOP - wp, wp))

# drive band, mirrored: the NMOS gate drive under the NMOS gate, the PMOS one outside
drive = {}
for s, side in SIDES:
    drive["dn", side] = (s * 2.2, device("nmos", s * 2.2, N2_TOP - 2.0, 4.0, 2),
                         device("pmos", s * 2.2, P2_Y, 8.0, 4, flip=True))
    drive["dq", side] = (s * 5.0, device("nmos", s * 5.0, N2_TOP - 0.5, 0.5),
                         device("pmos", s * 5.0, P2_Y, 1.0, flip=True))
    drive["dp", side] = (s * 7.8, device("nmos", s * 7.8, N2_TOP - 1.0, 1.0),
                         device("pmos", s * 7.8, P2_Y, 2.0, flip=True))

# transmission gates, mirrored about out: NMOS beside the centre line, PMOS outside
tg_n = {s: device("nmos", s * 3.71, TG_Y, 28.0, 4, 1.0, flip=True) for s, _ in SIDES}
tg_p = {s: device("pmos", s * 8.53, TG_Y, 10.0, 2, 0.5, flip=True) for s, _ in SIDES}

# taps and wells
place("ptap1", X(-12.3), VSS_LOW, w="24.6u", l="1u")
place("ntap1", X(-11.5), VDD_MID, w="23u", l="1u")
place("ptap1", X(-12.3), VSS_HIGH, w="24.6u", l="1u")
rect("NWell", X(-11.74), P1_TOP - 2.81, X(11.74), P2_Y + 2.31)
for s, _ in SIDES:
    place("ntap1", X(s * 10.7) - 0.5, TG_Y, w="1u", l="5u")
    rect("NWell", X(s * 7.1), TG_Y - 0.31, X(s * 11.44), TG_Y + 5.31)

# ---------------------------------------------------------------- column wiring

RAIL_VSS_LOW, RAIL_VDD, RAIL_VSS_HIGH = VSS_LOW + 0.5, VDD_MID + 0.5, VSS_HIGH + 0.5


def reach(bar, x):
    """A bar carried sideways to x."""
    rect("Metal1", bar.center().x, bar.bottom, x, bar.top)


def half(n, p):
    return max(n["source"].width(), p["source"].width()) / 2 + 0.07


GATE = 0.155


def gate_strap(c, n, p, low=None):
    """Both gate bars of a column joined on Metal2, GATE either side of c, optionally carried down to low."""
    bars = (n["gate"], p["gate"])
    bottom = min(bar.bottom for bar in bars) if low is None else low
    rect("Metal2", X(c - GATE), bottom, X(c + GATE), max(bar.top for bar in bars))
    for bar in bars:
        via(X(c - GATE), bar.bottom, X(c + GATE), bar.top, "Metal1", "Metal2")


def supply(c, s, w, bar, rail):
    """A source bar to its rail, beside the column on the side away from s."""
    x1, x2 = X(c - s * (w + 0.15)), X(c - s * (w + 0.35))
    reach(bar, x2)
    rect("Metal1", x1, min(bar.bottom, rail), x2, max(bar.top, rail))


def output(c, s, w, *bars):
    """Drain bars joined on a riser beside the column on side s; returns the riser's via span."""
    x1, x2 = X(c + s * (w - 0.07)), X(c + s * (w + 0.31))
    for bar in bars:
        reach(bar, x2)
    rect("Metal1", x1, min(bar.bottom for bar in bars), x2, max(bar.top for bar in bars))
    return tuple(sorted((X(c + s * w), x2)))


def inverter(c, s, n, p, n_rail, p_rail, low=None):
    w = half(n, p)
    gate_strap(c, n, p, low)
    supply(c, s, w, n["source"], n_rail)
    supply(c, s, w, p["source"], p_rail)
    return output(c, s, w, n["drain"], p["drain"])


def nand(c, s, a, b, low_a=None, low_b=None):
    """Column a holds the NMOS at the output, column b (at c + 2 s) the one at vss.
    Returns the output's via span beyond column b."""
    (na, pa), (nb, pb) = a, b
    w = half(na, pa)
    gate_strap(c, na, pa, low_a)
    gate_strap(c + 2 * s, nb, pb, low_b)
    supply(c, s, w, pa["source"], RAIL_VDD)
    supply(c + 2 * s, s, w, pb["source"], RAIL_VDD)
    supply(c + 2 * s, -s, w, nb["source"], RAIL_VSS_LOW)
    output(c, s, w, na["drain"], pa["drain"], pb["drain"])
    x1, x2 = X(c + s * 0.95), X(c + s * 1.25)
    reach(na["source"], x2)
    reach(nb["drain"], x1)
    rect("Metal1", x1, na["source"].bottom, x2, nb["drain"].top)
    return output(c + 2 * s, s, w, pb["drain"])


def pair(name):
    return clock[name][1:]


# clock band
en_tap = {-1: nand(-10, 1, pair("en_in_a"), pair("en_in_b")),
          1: nand(10, -1, pair("en_inv_a"), pair("en_inv_b"))}
bar_tap = nand(-6, 1, pair("bar_a"), pair("bar_b"), low_a=0.0, low_b=0.2)
delay2_tap = nand(2, 1, pair("delay2_a"), pair("delay2_b"), low_b=0.2)
buf_tap = inverter(-2, 1, *pair("buf"), RAIL_VSS_LOW, RAIL_VDD)
delay1_tap = inverter(0, 1, *pair("delay1"), RAIL_VSS_LOW, RAIL_VDD)
delay3_tap = inverter(6, 1, *pair("delay3"), RAIL_VSS_LOW, RAIL_VDD)

# drive band, outputs toward the outer edge
ENABLE_Y = 13.5
drive_tap = {}
for s, side in SIDES:
    for stage in ("dn", "dq", "dp"):
        c, n, p = drive[stage, side]
        drive_tap[stage, side] = inverter(c, s, n, p, RAIL_VSS_HIGH, RAIL_VDD,
                                          low=ENABLE_Y if stage != "dp" else None)

# ---------------------------------------------------------------- nets

# spine tracks, each a Metal2 hop to the next column and a Metal3 run to an enable
BUS = 0.36
SPINE_BUF, SPINE_DELAY2, SPINE_BAR = 6.0, 8.6, 9.75

# clk: up from the bottom edge to the first NAND
label("clk", "Metal2", X(-6), 0.3)

# en: both gated stages from a bus along the bottom edge
rect("Metal2", X(-4 - GATE), 0.2, X(4 + GATE), 0.2 + BUS)
label("en", "Metal2", X(0), 0.38)

# clk_bar: to the buffer, and on the spine to the in_inv enable
x1, x2 = bar_tap
via(x1, SPINE_BAR, x2, SPINE_BAR + BUS, "Metal1", "Metal3")
rect("Metal2", x1, SPINE_BAR, X(-2 + GATE), SPINE_BAR + BUS)
rect("Metal3", x1, SPINE_BAR, X(10 + GATE), SPINE_BAR + BUS)
via(X(10 - GATE), SPINE_BAR, X(10 + GATE), SPINE_BAR + BUS, "Metal2", "Metal3")

# clk_buf: to the first delay, and on the spine to the in enable
x1, x2 = buf_tap
via(x1, SPINE_BUF, x2, SPINE_BUF + BUS, "Metal1", "Metal3")
rect("Metal2", x1, SPINE_BUF, X(0 + GATE), SPINE_BUF + BUS)
rect("Metal3", X(-10 - GATE), SPINE_BUF, x2, SPINE_BUF + BUS)
via(X(-10 - GATE), SPINE_BUF, X(-10 + GATE), SPINE_BUF + BUS, "Metal2", "Metal3")

# delay1
x1, x2 = delay1_tap
via(x1, SPINE_BUF, x2, SPINE_BUF + BUS, "Metal1", "Metal2")
rect("Metal2", x1, SPINE_BUF, X(2 + GATE), SPINE_BUF + BUS)

# delay2: to the last delay, and on the spine to the in enable
x1, x2 = delay2_tap
rect("Metal1", x1 - 0.07, SPINE_DELAY2, x2, clock["delay2_b"][2]["drain"].top)
via(x1, SPINE_DELAY2, x2, SPINE_DELAY2 + BUS, "Metal1", "Metal3")
rect("Metal2", x1, SPINE_DELAY2, X(6 + GATE), SPINE_DELAY2 + BUS)
rect("Metal3", X(-8 - GATE), SPINE_DELAY2, x2, SPINE_DELAY2 + BUS)
via(X(-8 - GATE), SPINE_DELAY2, X(-8 + GATE), SPINE_DELAY2 + BUS, "Metal2", "Metal3")

# delay3: to the in_inv enable beside it
x1, x2 = delay3_tap
via(x1, SPINE_BUF, x2, SPINE_BUF + BUS, "Metal1", "Metal2")
rect("Metal2", x1, SPINE_BUF, X(8 + GATE), SPINE_BUF + BUS)

# enable_in and enable_inv: up past the vdd tap, then on Metal3 to both their drives
for s, side in SIDES:
    x1, x2 = en_tap[s]
    bar = clock["en_in_b" if s < 0 else "en_inv_b"][2]["drain"]
    via(x1, bar.bottom, x2, bar.top, "Metal1", "Metal2")
    rect("Metal2", x1, bar.bottom, x2, ENABLE_Y + BUS)
    via(x1, ENABLE_Y, x2, ENABLE_Y + BUS, "Metal2", "Metal3")
    rect("Metal3", x1, ENABLE_Y, X(drive["dn", side][0] - s * GATE), ENABLE_Y + BUS)
    for stage in ("dn", "dq"):
        c = drive[stage, side][0]
        via(X(c - GATE), ENABLE_Y, X(c + GATE), ENABLE_Y + BUS, "Metal2", "Metal3")

# enable_bar, gate_n and gate_p of each side
DRIVE_Y = 19.0
for s, side in SIDES:
    x1, x2 = drive_tap["dq", side]
    via(x1, DRIVE_Y, x2, DRIVE_Y + BUS, "Metal1", "Metal2")
    rect("Metal2", x1, DRIVE_Y, X(drive["dp", side][0] + s * GATE), DRIVE_Y + BUS)
    for stage, gate in (("dn", tg_n[s]["gate"]), ("dp", tg_p[s]["gate"])):
        x1, x2 = drive_tap[stage, side]
        via(x1, DRIVE_Y, x2, DRIVE_Y + BUS, "Metal1", "Metal2")
        rect("Metal2", x1, DRIVE_Y, x2, gate.top)
        via(x1, gate.bottom, x2, gate.top, "Metal1", "Metal2")

# out: the four source bars on one line, then up the centre line to the top edge
line = tg_n[-1]["source"]
rect("Metal1", tg_p[-1]["source"].left, line.bottom, tg_p[1]["source"].right, line.top)
rect("Metal1", X(-0.3), line.bottom, X(0.3), tg_n[-1]["drain"].top)
label("out", "Metal1", X(0), tg_n[-1]["drain"].center().y)

# in and in_inv: NMOS and PMOS drain bars joined outside the NMOS, along the top edge
for s, side in SIDES:
    n, p = tg_n[s]["drain"], tg_p[s]["drain"]
    x1, x2 = X(s * 6.8), X(s * 7.1)
    reach(n, x2)
    reach(p, x1)
    rect("Metal1", x1, p.bottom, x2, n.top)
    label("in" if s < 0 else "in_inv", "Metal1", n.center().x, n.center().y)

# vss: both substrate strips, joined up both edges
for s, _ in SIDES:
    rect("Metal1", X(s * 11.8), VSS_LOW + 0.03, X(s * 12.3), VSS_HIGH + 0.97)
label("vss", "Metal1", X(0), RAIL_VSS_LOW)

# vdd: the middle strip, and on Metal2 up to the well taps of the gates
for s, _ in SIDES:
    x1, x2 = sorted((X(s * 10.5), X(s * 11.0)))
    via(x1, VDD_MID + 0.2, x2, VDD_MID + 0.8, "Metal1", "Metal2")
    rect("Metal2", x1, VDD_MID + 0.2, x2, TG_Y + 2.5)
    via(x1, TG_Y + 1.9, x2, TG_Y + 2.5, "Metal1", "Metal2")
label("vdd", "Metal1", X(0), RAIL_VDD)

cell.write()
