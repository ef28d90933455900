import os
import sys

import klayout.db as db

# KIT LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
}
UNKNOWN = (200, 0)  # no layer of the kit uses 200

BAR = 0.3
NMOS_RING = (0.0, 0.0, 5.0, 3.0)
PMOS_RING = (0.0, 5.0, 5.0, 8.0)
SECOND_RING = (7.0, 0.0, 12.0, 3.0)


class Sketch:
    def __init__(self, moved=None):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("rings")
        self.numbers = dict(LAYERS)
        if moved:
            self.numbers[moved] = UNKNOWN

    def shapes(self, name):
        return self.cell.shapes(self.layout.layer(*self.numbers[name]))

    def box(self, name, x0, y0, x1, y1):
        self.shapes(name).insert(db.DBox(x0, y0, x1, y1))

    def label(self, name, text, x, y):
        self.shapes(name).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self, folder, name):
        self.layout.write(os.path.join(folder, name + ".gds"))


# DEVICES
def fingers(sketch, x, y, count, pmos=False, gated=True):
    right = x + 0.3 + 0.6 * count
    sketch.box("Activ", x, y, right, y + 1.0)
    if pmos:
        sketch.box("pSD", x - 0.1, y - 0.1, right + 0.1, y + 1.1)
    for index in range(count):
        left = x + 0.25 + 0.6 * index
        if gated:
            sketch.box("GatPoly", left, y - 0.18, left + 0.13, y + 1.18)
        else:
            sketch.box("GatPoly", left, y + 1.3, left + 0.13, y + 1.5)


def ring(sketch, frame, pmos=False, net="vss", gap=0.0, tied=True, label_on="Metal1"):
    x0, y0, x1, y1 = frame
    middle = (x0 + x1) / 2
    bars = [(x0, y1 - BAR, x1, y1), (x0, y0, x0 + BAR, y1), (x1 - BAR, y0, x1, y1)]

    # diffusion, with the gap cut in the bottom bar
    if gap > 0:
        diffusion = bars + [(x0, y0, middle - gap / 2, y0 + BAR), (middle + gap / 2, y0, x1, y0 + BAR)]
    else:
        diffusion = bars + [(x0, y0, x1, y0 + BAR)]
    for piece in diffusion:
        sketch.box("Activ", *piece)

    # implant and metal, both unbroken
    for piece in bars + [(x0, y0, x1, y0 + BAR)]:
        a, b, c, d = piece
        if not pmos:
            sketch.box("pSD", a - 0.03, b - 0.03, c + 0.03, d + 0.03)
        sketch.box("Metal1", a + 0.02, b + 0.02, c - 0.02, d - 0.02)

    # contacts, none over the gap
    if tied:
        for a, b, c, d in diffusion:
            horizontal = c - a > d - b
            length = (c - a) if horizontal else (d - b)
            steps = int((length - 0.3) / 0.5) + 1
            for step in range(steps):
                offset = 0.07 + 0.5 * step
                if horizontal:
                    sketch.box("Cont", a + offset, b + 0.07, a + offset + 0.16, b + 0.23)
                else:
                    sketch.box("Cont", a + 0.07, b + offset, a + 0.23, b + offset + 0.16)

    # label on the left bar
    x = x0 + BAR / 2
    y = (y0 + y1) / 2
    if label_on == "Metal2":
        sketch.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        sketch.box("Metal2", x - 0.15, y - 0.3, x + 0.15, y + 0.3)
        sketch.label("Metal2.text", net, x, y)
    elif label_on == "Metal1":
        sketch.label("Metal1.text", net, x, y)


def pmos_block(sketch, net="vdd", gated=True):
    x0, y0, x1, y1 = PMOS_RING
    sketch.box("NWell", x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)
    ring(sketch, PMOS_RING, pmos=True, net=net)
    fingers(sketch, 1.0, 6.0, 3, pmos=True, gated=gated)


def block(moved=None, nmos_ring=True, pmos_net="vdd", **ring_options):
    sketch = Sketch(moved)
    fingers(sketch, 1.0, 1.0, 3)
    if nmos_ring:
        ring(sketch, NMOS_RING, **ring_options)
    pmos_block(sketch, net=pmos_net)
    return sketch


# CASES
def draw_all(folder):
    block().write(folder, "good")
    block(gap=0.01).write(folder, "gap_10nm")
    block(gap=0.5).write(folder, "gap_500nm")
    block(gap=0.51).write(folder, "gap_510nm")
    block(net="sig").write(folder, "wrong_net")
    block(pmos_net="vss").write(folder, "pmos_on_vss")
    block(tied=False).write(folder, "untied")
    block(label_on="Metal2").write(folder, "metal2_tie")
    block(moved="pSD").write(folder, "unknown_layer")

    sketch = block()
    fingers(sketch, 8.0, 1.0, 3)
    sketch.write(folder, "second_bare")

    sketch = block(nmos_ring=False)
    fingers(sketch, 8.0, 1.0, 3)
    ring(sketch, SECOND_RING)
    sketch.write(folder, "first_bare")

    # The NMOS ring reaches two Metal2 pieces, each with a Via2, and its
    # label only through Metal3 over one of them and down again to a third
    # piece. Metal3 then reaches as many Via2 as Metal2 did, but not the same.
    sketch = block(label_on="none")
    for x, top in ((1.0, 3.4), (3.5, 4.0)):
        sketch.box("Via1", x - 0.095, 2.785, x + 0.095, 2.975)
        sketch.box("Metal2", x - 0.15, 2.7, x + 0.15, top)
        sketch.box("Via2", x - 0.095, top - 0.25, x + 0.095, top - 0.06)
    sketch.box("Metal3", 0.85, 3.1, 6.5, 3.4)
    sketch.box("Via2", 6.255, 3.15, 6.445, 3.34)
    sketch.box("Metal2", 6.2, 3.1, 6.5, 3.7)
    sketch.label("Metal2.text", "vss", 6.35, 3.5)
    sketch.write(folder, "two_sides")

    sketch = Sketch()
    fingers(sketch, 1.0, 1.0, 3, gated=False)
    ring(sketch, NMOS_RING)
    pmos_block(sketch, gated=False)
    sketch.write(folder, "no_transistor")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: ring_layouts.py FOLDER")
    os.makedirs(sys.argv[1], exist_ok=True)
    draw_all(sys.argv[1])
