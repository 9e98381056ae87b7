"""Drawing helpers shared by the layout scripts: the kit's PCells placed by their corner,
via stacks with their cuts, taps and port labels, all in um.

A script makes one Drawing for its cell, places devices and draws its own wires with
rect and via, then calls write(). Nothing here routes or chooses a place.
"""
import atexit
import os
import shutil
import sys
import tempfile

# The kit's PCell library writes each preprocessed module to the temporary folder under a fixed
# name and deletes it after loading, so layout scripts that start together delete each other's
# files. Each script gets a temporary folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="pycells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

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
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25),
        "TopMetal1": (126, 25)}
# column pitch of the kit's MOS PCell beyond the gate length
MOS_PITCH = 0.38


class Drawing:
    """One cell of the kit's technology, drawn into build/gds/NAME.gds."""

    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.pcells = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def fill(self, box, metal="Metal1"):
        self.rect(metal, box.left, box.bottom, box.right, box.top)

    def place(self, device, x, y, flip=False, rotation=0, **params):
        """A PCell of SG13_dev with its origin at (x, y); one cell for each set of parameters."""
        key = (device, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(device, "SG13_dev", params)
        self.top.insert(pya.DCellInstArray(self.pcells[key].cell_index(),
                                           pya.DTrans(rotation, flip, pya.DVector(x, y))))
        return self.pcells[key]

    def cuts(self, cut, x1, y1, x2, y2):
        """An array of cuts centred in the box, at the wider space where the array is large."""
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
                self.rect(cut, x, y, x + size, y + size)

    def via(self, x1, y1, x2, y2, lower, upper):
        """Metal on every level from lower to upper over the box, and the cuts between."""
        levels = STACK[STACK.index(lower):STACK.index(upper) + 1]
        for level in levels:
            if level != "GatPoly":
                self.rect(level, x1, y1, x2, y2)
        for level in levels[:-1]:
            self.cuts(CUTS[level], x1, y1, x2, y2)

    def label(self, net, metal, x, y):
        """A port label on the metal's text layer, in the top cell."""
        self.top.shapes(self.layout.layer(*TEXT[metal])).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))

    def mos(self, device, x, y, w, l, ng, flip=False, tie=""):
        """A MOS PCell at the lower left corner of its diffusion, with a drain bar below it and a
        source bar and gate bar above it (mirrored if flip). tie="source" puts every column on the
        source bar, as for a MOS capacitor, and tie="all" the gate too, as for a dummy.
        Returns the bars as boxes: source, gate and, unless tied, drain."""
        finger = w / ng
        pitch = l + MOS_PITCH
        if flip:
            y += finger
        self.place(device, x, y, flip, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        transform = pya.DTrans(0, flip, pya.DVector(x, y))

        def put(name, x1, y1, x2, y2):
            box = pya.DBox(x1, y1, x2, y2).transformed(transform)
            self.top.shapes(self.layer(name)).insert(box)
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
        # A single short finger is too narrow for a contact, so its bar is widened about its centre.
        for gx in gates:
            put("GatPoly", gx, finger, gx + l, finger + 1.55)
        gate_left, gate_right = gates[0], gates[-1] + l
        if gate_right - gate_left < 0.36:
            middle = (gate_left + gate_right) / 2
            gate_left, gate_right = middle - 0.18, middle + 0.18
        poly = put("GatPoly", gate_left, finger + 1.15, gate_right, finger + 1.55)
        self.cuts("Cont", poly.left, poly.bottom, poly.right, poly.top)
        bars["gate"] = put("Metal1", gate_left, finger + 1.15, gate_right, finger + 1.75)
        if tie == "all":
            put("Metal1", left, finger + 0.85, gates[0] + 0.3, finger + 1.15)
        return bars

    def resistor(self, device, x, y, w, l, rotation=0):
        """A straight poly resistor; returns its contact heads, bottom then top, or left then right
        when it is turned (rotation 1 turns it by 90 degrees about its origin)."""
        cell = self.place(device, x, y, rotation=rotation, w=f"{w:g}u", l=f"{l:g}u", b="0")
        transform = pya.DTrans(rotation, False, pya.DVector(x, y))
        heads = [shape.dbbox().transformed(transform) for shape in cell.shapes(self.layer("Metal1")).each()]
        heads.sort(key=lambda box: (box.left, box.bottom) if rotation else (box.bottom, box.left))
        return heads[0], heads[-1]

    def write(self):
        os.makedirs("build/gds", exist_ok=True)
        path = f"build/gds/{self.name}.gds"
        self.layout.write(path)
        return path


def mos_width(l, ng):
    """Width of a MOS PCell's diffusion for ng fingers of length l."""
    return ng * (l + MOS_PITCH) + 0.3


def span(devices, bar):
    """The box from the leftmost to the rightmost of the same bar of several devices in a row."""
    boxes = [device[bar] for device in devices]
    return pya.DBox(min(b.left for b in boxes), boxes[0].bottom, max(b.right for b in boxes), boxes[0].top)
