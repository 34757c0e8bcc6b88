import os
import random
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "met1": (68, 20), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}

GRID = 0.005
WIDTH = 0.41
CLEARANCE = 0.4


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001

    def cell(self, name):
        return self.layout.create_cell(name)

    def draw(self, cell, layer, shapes):
        index = self.layout.layer(*LAYERS[layer])
        region = db.Region()
        for shape in shapes:
            region.insert(shape if isinstance(shape, (db.Box, db.Polygon)) else box(*shape))
        cell.shapes(index).insert(region.merged())

    def place(self, parent, child, x, y, columns=1, pitch=0.0):
        offset = db.Vector(round(x / self.layout.dbu), round(y / self.layout.dbu))
        if columns == 1:
            parent.insert(db.CellInstArray(child.cell_index(), db.Trans(offset)))
        else:
            step = db.Vector(round(pitch / self.layout.dbu), 0)
            parent.insert(db.CellInstArray(child.cell_index(), db.Trans(offset),
                step, db.Vector(0, 1), columns, 1))

    def write(self, folder, name):
        self.layout.write(os.path.join(folder, name + ".gds"))


def box(x0, y0, x1, y1):
    return db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))


# One finger of W = 1 um and L = 0.5 um at (x, y), source on the left. A
# dummy has all three terminals joined on li, a tied finger only its source
# and drain, with the gate left apart.
def finger(drawing, cell, x, y, kind="nfet", tie=None):
    def at(x0, y0, x1, y1):
        return (x + x0, y + y0, x + x1, y + y1)

    drawing.draw(cell, "diff", [at(0, 0, 1.5, 1)])
    drawing.draw(cell, "poly", [at(0.5, -0.3, 1, 1.3 if tie != "dummy" else 1.8)])
    drawing.draw(cell, "licon", [at(0.165, 0.415, 0.335, 0.585), at(1.165, 0.415, 1.335, 0.585)])
    if kind == "pfet":
        drawing.draw(cell, "nwell", [at(-0.4, -0.4, 1.9, 1.4)])
    if tie is None:
        drawing.draw(cell, "li", [at(0.1, 0.1, 0.4, 0.9), at(1.1, 0.1, 1.4, 0.9)])
        return
    drawing.draw(cell, "li", [at(0.1, 0.1, 0.4, 1.75), at(1.1, 0.1, 1.4, 1.75), at(0.1, 1.45, 1.4, 1.75)])
    if tie == "dummy":
        drawing.draw(cell, "licon", [at(0.665, 1.515, 0.835, 1.685)])


FINGER = (0, -0.3, 1.5, 1.8)


# A tap ring with its metal1 strap around the inner box. The gap is a slot
# of one grid across the given side, the neck a notch from the outside that
# leaves one grid of the side.
def ring(drawing, cell, inner, kind="nfet", tap_gap=None, strap_gap=None, neck=None, well="full"):
    x0, y0, x1, y1 = inner
    outer = (x0 - WIDTH, y0 - WIDTH, x1 + WIDTH, y1 + WIDTH)
    sides = db.Region(box(*outer)) - db.Region(box(*inner))

    def cut(side, neck_cut):
        length = 0.1 if neck_cut else GRID
        keep = GRID if neck_cut else 0
        middle_x = (x0 + x1) / 2
        middle_y = (y0 + y1) / 2
        if side == "left":
            return box(outer[0], middle_y, x0 - keep, middle_y + length)
        if side == "right":
            return box(x1 + keep, middle_y, outer[2], middle_y + length)
        if side == "top":
            return box(middle_x, y1 + keep, middle_x + length, outer[3])
        return box(middle_x, outer[1], middle_x + length, y0 - keep)

    tap = sides.dup()
    strap = sides.dup()
    if tap_gap:
        tap -= db.Region(cut(tap_gap, False))
    if strap_gap:
        strap -= db.Region(cut(strap_gap, False))
    if neck:
        tap -= db.Region(cut(neck, True))
        strap -= db.Region(cut(neck, True))
    drawing.draw(cell, "tap", list(tap.each()))
    drawing.draw(cell, "met1", list(strap.each()))
    if kind == "pfet":
        margin = 0.33
        well_box = (outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin)
        if well == "full":
            drawing.draw(cell, "nwell", [well_box])
        else:
            band = db.Region(box(*well_box)) - db.Region(box(x0 + margin, y0 + margin, x1 - margin, y1 - margin))
            drawing.draw(cell, "nwell", list(band.each()))


def around(x0, y0, x1, y1):
    return (x0 - CLEARANCE, y0 - CLEARANCE, x1 + CLEARANCE, y1 + CLEARANCE)


def single(folder, name, kind="nfet", ring_kind=None, well="full", **ring_options):
    drawing = Drawing()
    top = drawing.cell(name)
    finger(drawing, top, 0, 0, kind)
    if ring_kind is not None:
        ring(drawing, top, around(*FINGER), ring_kind, well=well, **ring_options)
    drawing.write(folder, name)


def hierarchy(folder):
    # device in a subcell, ring in the top cell
    drawing = Drawing()
    top = drawing.cell("hier_ring_top")
    device = drawing.cell("hier_device")
    finger(drawing, device, 0, 0)
    drawing.place(top, device, 10, 20)
    ring(drawing, top, around(10, 19.7, 11.5, 21.8))
    drawing.write(folder, "hier_ring_top")

    # two fingers two levels down as an array, ring in a sibling subcell
    drawing = Drawing()
    top = drawing.cell("hier_siblings")
    device = drawing.cell("hier_device")
    finger(drawing, device, 0, 0, "pfet")
    block = drawing.cell("hier_block")
    drawing.place(block, device, 0, 0, columns=2, pitch=3)
    guard = drawing.cell("hier_guard")
    ring(drawing, guard, around(0, -0.3, 4.5, 1.8), "pfet")
    drawing.place(top, block, 5, 5)
    drawing.place(top, guard, 5, 5)
    drawing.write(folder, "hier_siblings")

    # the same with the ring around the first finger only
    drawing = Drawing()
    top = drawing.cell("hier_outside")
    device = drawing.cell("hier_device")
    finger(drawing, device, 0, 0, "pfet")
    block = drawing.cell("hier_block")
    drawing.place(block, device, 0, 0, columns=2, pitch=3)
    guard = drawing.cell("hier_guard")
    ring(drawing, guard, around(*FINGER), "pfet")
    drawing.place(top, block, 5, 5)
    drawing.place(top, guard, 5, 5)
    drawing.write(folder, "hier_outside")


def abutting(folder, name, **second):
    drawing = Drawing()
    top = drawing.cell(name)
    first_inner = around(*FINGER)
    pitch = first_inner[2] - first_inner[0] + WIDTH
    finger(drawing, top, 0, 0)
    finger(drawing, top, pitch, 0)
    ring(drawing, top, first_inner)
    ring(drawing, top, (first_inner[0] + pitch, first_inner[1], first_inner[2] + pitch, first_inner[3]), **second)
    drawing.write(folder, name)


def dummies(folder):
    # one finger, one dummy on the rail and one finger tied on its drain
    drawing = Drawing()
    top = drawing.cell("dummies")
    finger(drawing, top, 0, 0)
    finger(drawing, top, 3, 0, tie="dummy")
    finger(drawing, top, 6, 0, tie="drain")
    ring(drawing, top, around(0, -0.3, 7.5, 1.8))
    drawing.write(folder, "dummies")


def counted(folder):
    drawing = Drawing()
    top = drawing.cell("two_fingers")
    finger(drawing, top, 0, 0)
    finger(drawing, top, 3, 0)
    ring(drawing, top, around(0, -0.3, 4.5, 1.8))
    drawing.write(folder, "two_fingers")

    # the poly covers the right end of the diffusion, so no drain is left
    drawing = Drawing()
    top = drawing.cell("one_sided_gate")
    drawing.draw(top, "diff", [(0, 0, 1, 1)])
    drawing.draw(top, "poly", [(0.5, -0.3, 1.2, 1.3)])
    ring(drawing, top, around(*FINGER))
    drawing.write(folder, "one_sided_gate")

    # a capm with no metal3 below it beside one whole unit
    drawing = Drawing()
    top = drawing.cell("capm_alone")
    drawing.draw(top, "met3", [(-0.5, -0.5, 2.5, 2.5)])
    drawing.draw(top, "capm", [(0, 0, 2, 2), (4, 0, 6, 2)])
    drawing.draw(top, "via3", [(0.9, 0.9, 1.1, 1.1), (4.9, 0.9, 5.1, 1.1)])
    drawing.draw(top, "met4", [(0.5, 0.5, 5.5, 1.5)])
    drawing.write(folder, "capm_alone")

    drawing = Drawing()
    top = drawing.cell("empty_ring")
    ring(drawing, top, around(*FINGER))
    drawing.write(folder, "empty_ring")


# Four 2 um units on one met3 plate with one met4 top plate, and a fifth unit
# whose top plate falls to the met3 plate through a via3 beside it.
def mim(folder):
    drawing = Drawing()
    top = drawing.cell("mim_units")
    drawing.draw(top, "met3", [(-0.5, -0.5, 9, 5.5)])
    units = [(0, 0), (3, 0), (0, 3), (3, 3), (6, 0)]
    drawing.draw(top, "capm", [(x, y, x + 2, y + 2) for x, y in units])
    drawing.draw(top, "via3", [(x + 0.9, y + 0.9, x + 1.1, y + 1.1) for x, y in units])
    drawing.draw(top, "met4", [(0.5, 0.5, 4.5, 4.5), (6.5, 0.5, 8.5, 4.5)])
    drawing.draw(top, "via3", [(7.4, 3.4, 7.6, 3.6)])
    drawing.write(folder, "mim_units")


def broken(folder):
    source = os.path.join(folder, "closed_nfet.gds")
    with open(source, "rb") as stream:
        data = stream.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as stream:
        stream.write(data[:len(data) // 2])
    generator = random.Random(5)
    with open(os.path.join(folder, "garbled.gds"), "wb") as stream:
        stream.write(bytes(generator.randrange(256) for _ in range(600)))
    with open(os.path.join(folder, "garbled.spice"), "wb") as stream:
        stream.write(bytes(generator.randrange(256) for _ in range(600)))

    # the subcell's structure is renamed, so its reference points nowhere
    drawing = Drawing()
    top = drawing.cell("undefined_subcell")
    device = drawing.cell("gone")
    finger(drawing, device, 0, 0)
    drawing.place(top, device, 0, 0)
    ring(drawing, top, around(*FINGER))
    path = os.path.join(folder, "undefined_subcell.gds")
    drawing.layout.write(path)
    with open(path, "rb") as stream:
        data = stream.read()
    record = b"\x06\x06gone"
    if data.count(record) != 1:
        raise SystemExit("make_cases: cannot find the structure name of cell gone")
    with open(path, "wb") as stream:
        stream.write(data.replace(record, b"\x06\x06gong"))


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: make_cases.py FOLDER")
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)

    single(folder, "closed_nfet", ring_kind="nfet")
    single(folder, "closed_pfet", kind="pfet", ring_kind="pfet")
    single(folder, "tap_gap", ring_kind="nfet", tap_gap="left")
    single(folder, "tap_gap_pfet", kind="pfet", ring_kind="pfet", tap_gap="top")
    single(folder, "strap_gap", ring_kind="nfet", strap_gap="bottom")
    single(folder, "neck", ring_kind="nfet", neck="right")
    single(folder, "neck_pfet", kind="pfet", ring_kind="pfet", neck="left")
    single(folder, "no_ring")
    single(folder, "wrong_nfet", ring_kind="pfet", well="band")
    single(folder, "wrong_pfet", kind="pfet", ring_kind="nfet")
    hierarchy(folder)
    abutting(folder, "abutting")
    abutting(folder, "abutting_gap", tap_gap="right", strap_gap="right")
    dummies(folder)
    counted(folder)
    mim(folder)
    broken(folder)


if __name__ == "__main__":
    main()
