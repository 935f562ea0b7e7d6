# Structure check test layouts

import json
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44),
    "li1": (67, 20), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
RING_PROMISE = {"generator": "mirror", "ring": "p", "end_dummies": 1, "dummy_rows": 0, "dummy_ring": 0}
N_RING_PROMISE = {**RING_PROMISE, "ring": "n"}
PAIR_PROMISE = {"generator": "pair", "ring": "p", "end_dummies": 1, "dummy_rows": 2, "dummy_ring": 0}
MIM_PROMISE = {"generator": "mim_array", "ring": "none", "end_dummies": 0, "dummy_rows": 0, "dummy_ring": 1}

LENGTH = 0.35
SOURCE = 0.5
WIDTH = 1.0
CONTACT = 0.17
CONTACT_PITCH = 0.5
RING_WIDTH = 0.34
ROW_PITCH = 3.0
UNIT = 2.0
UNIT_PITCH = 4.0


class Drawing:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    def write(self, folder, promise):
        self.layout.write(os.path.join(folder, self.name + ".gds"))
        with open(os.path.join(folder, self.name + ".json"), "w") as handle:
            json.dump({"cell": self.name, "matched": 1, **promise}, handle)
        print(f"cases: wrote {self.name}", flush=True)


def row_length(gates):
    return gates * LENGTH + (gates + 1) * SOURCE


# Draw one row of gates at x 0, each kind d (dummy tied to the ring), f (dummy left floating) or a (active)
def row(drawing, y0, kinds, ring_box):
    drawing.rect("diff", 0, y0, row_length(len(kinds)), y0 + WIDTH)
    for index, kind in enumerate(kinds):
        x = SOURCE + index * (LENGTH + SOURCE)
        middle = x + LENGTH / 2

        # Contact active gates above the row
        if kind == "a":
            drawing.rect("poly", x, y0 - 0.13, x + LENGTH, y0 + WIDTH + 0.5)
            contact = (middle - CONTACT / 2, y0 + WIDTH + 0.33, middle + CONTACT / 2, y0 + WIDTH + 0.5)
            drawing.rect("licon1", *contact)
            drawing.rect("li1", *contact)
            continue

        # Contact dummy gates below and tie them sideways to the nearer ring side
        drawing.rect("poly", x, y0 - 0.6, x + LENGTH, y0 + WIDTH + 0.13)
        contact = (middle - CONTACT / 2, y0 - 0.5, middle + CONTACT / 2, y0 - 0.33)
        drawing.rect("licon1", *contact)
        drawing.rect("li1", *contact)
        if kind == "d":
            if index < len(kinds) / 2:
                drawing.rect("li1", ring_box[0], contact[1], contact[2], contact[3])
            else:
                drawing.rect("li1", contact[0], contact[1], ring_box[2], contact[3])


# Place contacts along one ring side, leaving out the y range skip
def contacts(drawing, x0, y0, x1, y1, skip=None):
    horizontal = x1 - x0 > y1 - y0
    start, end = (x0, x1) if horizontal else (y0, y1)
    across = (y0 + y1 - CONTACT) / 2 if horizontal else (x0 + x1 - CONTACT) / 2
    position = start + 0.1
    while position + CONTACT <= end - 0.1:
        if horizontal:
            square = (position, across, position + CONTACT, across + CONTACT)
        else:
            square = (across, position, across + CONTACT, position + CONTACT)
        if not skip or square[3] <= skip[0] or square[1] >= skip[1]:
            drawing.rect("licon1", *square)
        position += CONTACT_PITCH


# Draw a p tap ring around the inner box, its right side cut between the y values of gap
def ring(drawing, box, gap=None):
    x0, y0, x1, y1 = box
    outer = (x0 - RING_WIDTH, y0 - RING_WIDTH, x1 + RING_WIDTH, y1 + RING_WIDTH)
    sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]), (outer[0], y0, x0, y1)]
    if gap:
        sides += [(x1, y0, outer[2], gap[0]), (x1, gap[1], outer[2], y1)]
    else:
        sides.append((x1, y0, outer[2], y1))
    for side in sides:
        drawing.rect("tap", *side)
        drawing.rect("li1", *side)
    for side in sides[:3]:
        contacts(drawing, *side)
    contacts(drawing, x1, y0, outer[2], y1, skip=gap)


def ring_row(name, kinds, gap=None, stray=False, well=False):
    drawing = Drawing(name)
    box = (-1.0, -1.5, row_length(len(kinds)) + 1.0, WIDTH + 1.5)
    ring(drawing, box, gap)
    if well:
        margin = RING_WIDTH + 0.18
        drawing.rect("nwell", box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)
    row(drawing, 0, kinds, box)
    if stray:
        drawing.rect("diff", box[2] + 1.0, 0, box[2] + 2.0, WIDTH)
    return drawing


def pair_rows(name, rows):
    drawing = Drawing(name)
    box = (-1.0, -1.5, row_length(len(rows[0])) + 1.0, (len(rows) - 1) * ROW_PITCH + WIDTH + 1.5)
    ring(drawing, box)
    for index, kinds in enumerate(rows):
        row(drawing, index * ROW_PITCH, kinds, box)
    return drawing


# Draw a 3 by 3 grid of MIM units, each outer unit shorted through a met3 pad beside it
def mim_grid(name, missing=(), open_units=()):
    drawing = Drawing(name)
    for row_index in range(3):
        for column in range(3):
            if (column, row_index) in missing:
                continue
            x0 = column * UNIT_PITCH
            y0 = row_index * UNIT_PITCH
            drawing.rect("met3", x0 - 0.2, y0 - 0.2, x0 + UNIT + 0.2, y0 + UNIT + 0.2)
            drawing.rect("capm", x0, y0, x0 + UNIT, y0 + UNIT)
            drawing.rect("via3", x0 + 0.9, y0 + 0.9, x0 + 1.1, y0 + 1.1)
            drawing.rect("met4", x0 + 0.1, y0 + 0.1, x0 + UNIT - 0.1, y0 + UNIT - 0.1)
            outer = row_index != 1 or column != 1
            if outer and (column, row_index) not in open_units:
                drawing.rect("met3", x0 + UNIT + 0.2, y0 + 0.5, x0 + UNIT + 0.9, y0 + 1.5)
                drawing.rect("met4", x0 + UNIT - 0.1, y0 + 0.5, x0 + UNIT + 0.9, y0 + 1.5)
                drawing.rect("via3", x0 + UNIT + 0.45, y0 + 0.9, x0 + UNIT + 0.65, y0 + 1.1)
    return drawing


# Write the cases, one function each
def ring_pass(folder):
    ring_row("ring_pass", "dad").write(folder, RING_PROMISE)


def ring_n_pass(folder):
    ring_row("ring_n_pass", "dad", well=True).write(folder, N_RING_PROMISE)


def ring_cut(folder):
    ring_row("ring_cut", "dad", gap=(0.25, 0.75)).write(folder, RING_PROMISE)


def ring_untied(folder):
    ring_row("ring_untied", "daf").write(folder, RING_PROMISE)


def ring_inward(folder):
    ring_row("ring_inward", "adad").write(folder, RING_PROMISE)


def ring_outside(folder):
    ring_row("ring_outside", "dad", stray=True).write(folder, RING_PROMISE)


def pair_pass(folder):
    pair_rows("pair_pass", ["dddd", "daad", "dddd"]).write(folder, PAIR_PROMISE)


def pair_no_upper(folder):
    pair_rows("pair_no_upper", ["dddd", "daad"]).write(folder, PAIR_PROMISE)


def pair_no_lower(folder):
    pair_rows("pair_no_lower", ["daad", "dddd"]).write(folder, PAIR_PROMISE)


def mim_pass(folder):
    mim_grid("mim_pass").write(folder, MIM_PROMISE)


def mim_missing(folder):
    mim_grid("mim_missing", missing=[(2, 2)]).write(folder, MIM_PROMISE)


def mim_open(folder):
    mim_grid("mim_open", open_units=[(1, 0)]).write(folder, MIM_PROMISE)


CASES = [ring_pass, ring_n_pass, ring_cut, ring_untied, ring_inward, ring_outside,
         pair_pass, pair_no_upper, pair_no_lower, mim_pass, mim_missing, mim_open]

if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: structure_cases.py FOLDER")
    os.makedirs(sys.argv[1], exist_ok=True)
    for case in CASES:
        case(sys.argv[1])
