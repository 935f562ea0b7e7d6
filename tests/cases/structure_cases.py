# Structure check test layouts

import json
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44),
    "li1": (67, 20), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20),
}
IMPLANT = {"n": "nsdm", "p": "psdm"}
RING_PROMISE = {"generator": "mirror", "ring": "p", "end_dummies": 1, "dummy_rows": 0, "dummy_ring": 0}
N_RING_PROMISE = {**RING_PROMISE, "ring": "n"}
PAIR_PROMISE = {"generator": "pair", "ring": "p", "end_dummies": 1, "dummy_rows": 2, "dummy_ring": 0}
MIM_PROMISE = {"generator": "mim_array", "ring": "none", "end_dummies": 0, "dummy_rows": 0, "dummy_ring": 1}
SWITCH_PROMISE = {"generator": "switch", "matched": 0}
MOS_PROMISE = {"generator": "mos", "matched": 0}
GUARD_PROMISE = {"generator": "guard_ring", "matched": 0}

LENGTH = 0.35
SOURCE = 0.5
WIDTH = 1.0
CONTACT = 0.17
CONTACT_PITCH = 0.5
RING_WIDTH = 0.34
ROW_PITCH = 3.0
UNIT = 2.0
UNIT_PITCH = 4.0
WELL_MARGIN = 0.18
TAP_WIDTH = 0.41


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


# Draw one row of gates from x0, each kind d (dummy tied to the ring), f (dummy left floating) or a (active),
# on n+ diffusion for an nfet and p+ for a pfet
def row(drawing, y0, kinds, ring_box, implant="n", x0=0.0):
    drawing.rect("diff", x0, y0, x0 + row_length(len(kinds)), y0 + WIDTH)
    drawing.rect(IMPLANT[implant], x0, y0, x0 + row_length(len(kinds)), y0 + WIDTH)
    for index, kind in enumerate(kinds):
        x = x0 + SOURCE + index * (LENGTH + SOURCE)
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


# Draw a tap ring of p+ or n+ around the inner box, its right side cut between the y values of gap
def ring(drawing, box, gap=None, kind="p"):
    x0, y0, x1, y1 = box
    outer = (x0 - RING_WIDTH, y0 - RING_WIDTH, x1 + RING_WIDTH, y1 + RING_WIDTH)
    sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]), (outer[0], y0, x0, y1)]
    if gap:
        sides += [(x1, y0, outer[2], gap[0]), (x1, gap[1], outer[2], y1)]
    else:
        sides.append((x1, y0, outer[2], y1))
    for side in sides:
        drawing.rect("tap", *side)
        drawing.rect(IMPLANT[kind], *side)
        drawing.rect("li1", *side)
    for side in sides[:3]:
        contacts(drawing, *side)
    contacts(drawing, x1, y0, outer[2], y1, skip=gap)


# Draw one row in a ring, an nfet in a p ring or a pfet in an n ring. The n-well covers the
# whole ring ("all"), the diffusion alone ("device") or nothing (None).
def ring_row(name, kinds, gap=None, stray=False, device="nfet", kind=None, well=None, extra=None):
    drawing = Drawing(name)
    implant = "n" if device == "nfet" else "p"
    box = (-1.0, -1.5, row_length(len(kinds)) + 1.0, WIDTH + 1.5)
    ring(drawing, box, gap, kind or ("p" if device == "nfet" else "n"))
    if well == "all":
        margin = RING_WIDTH + WELL_MARGIN
        drawing.rect("nwell", box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)
    elif well == "device":
        drawing.rect("nwell", -WELL_MARGIN, -WELL_MARGIN, row_length(len(kinds)) + WELL_MARGIN, WIDTH + WELL_MARGIN)
    row(drawing, 0, kinds, box, implant)
    if stray:
        drawing.rect("diff", box[2] + 1.0, 0, box[2] + 2.0, WIDTH)
        drawing.rect("nsdm", box[2] + 1.0, 0, box[2] + 2.0, WIDTH)

    # Add an empty closed ring left or right of the main one
    if extra == "left":
        ring(drawing, (box[0] - 3.0, -0.5, box[0] - 2.0, 0.5))
    elif extra == "right":
        ring(drawing, (box[2] + 2.0, -0.5, box[2] + 3.0, 0.5))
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


# Draw a switch, an nfet in a p ring and a pfet in an n ring to its right, in an n-well that
# covers the n ring ("all") or the pfet alone ("device"). The pfet may sit in the p ring instead.
def switch_rings(name, p_gap=None, n_gap=None, pfet_in_p=False, well="all"):
    drawing = Drawing(name)
    length = row_length(2)
    pfet_x = length + 2.0
    p_box = (-1.0, -1.5, (pfet_x + length if pfet_in_p else length) + 1.0, WIDTH + 1.5)
    n_box = (p_box[2] + 3.0, -1.5, p_box[2] + 3.0 + length + 2.0, WIDTH + 1.5)
    ring(drawing, p_box, p_gap, "p")
    ring(drawing, n_box, n_gap, "n")
    row(drawing, 0, "aa", p_box, "n")
    if not pfet_in_p:
        pfet_x = n_box[0] + 1.0
    row(drawing, 0, "aa", n_box, "p", x0=pfet_x)

    # Draw the n-wells
    margin = RING_WIDTH + WELL_MARGIN
    if well == "all":
        drawing.rect("nwell", n_box[0] - margin, n_box[1] - margin, n_box[2] + margin, n_box[3] + margin)
    if pfet_in_p or well == "device":
        drawing.rect("nwell", pfet_x - WELL_MARGIN, -WELL_MARGIN, pfet_x + length + WELL_MARGIN, WIDTH + WELL_MARGIN)
    return drawing


# Draw a transistor row with a tap strip below it, of the given implant, in the n-well of a pfet
# or in an n-well of its own ("apart")
def mos_row(name, device="nfet", tap="p", contact=True, well="shared"):
    drawing = Drawing(name)
    implant = "n" if device == "nfet" else "p"
    length = row_length(2)
    row(drawing, 0, "aa", None, implant)
    tap_box = (0.0, -1.2, length, -1.2 + TAP_WIDTH)
    if tap:
        drawing.rect("tap", *tap_box)
        drawing.rect(IMPLANT[tap], *tap_box)
        drawing.rect("li1", *tap_box)
        if contact:
            contacts(drawing, *tap_box)
    if device == "pfet":
        if well == "shared":
            drawing.rect("nwell", -WELL_MARGIN, tap_box[1] - WELL_MARGIN, length + WELL_MARGIN, WIDTH + WELL_MARGIN)
        else:
            drawing.rect("nwell", -WELL_MARGIN, -WELL_MARGIN, length + WELL_MARGIN, WIDTH + WELL_MARGIN)
            drawing.rect("nwell", -WELL_MARGIN, tap_box[1] - WELL_MARGIN, length + WELL_MARGIN, tap_box[3] + WELL_MARGIN)
    return drawing


# Write the cases, one function each
def ring_pass(folder):
    ring_row("ring_pass", "dad").write(folder, RING_PROMISE)


def ring_n_pass(folder):
    ring_row("ring_n_pass", "dad", device="pfet", well="all").write(folder, N_RING_PROMISE)


def ring_n_dry(folder):
    ring_row("ring_n_dry", "dad", device="pfet", well="device").write(folder, N_RING_PROMISE)


def ring_p_wet(folder):
    ring_row("ring_p_wet", "dad", well="all").write(folder, RING_PROMISE)


def ring_nfet_in_n(folder):
    ring_row("ring_nfet_in_n", "dad", kind="n", well="all").write(folder, N_RING_PROMISE)


def ring_cut(folder):
    ring_row("ring_cut", "dad", gap=(0.25, 0.75)).write(folder, RING_PROMISE)


def ring_untied(folder):
    ring_row("ring_untied", "daf").write(folder, RING_PROMISE)


def ring_inward(folder):
    ring_row("ring_inward", "adad").write(folder, RING_PROMISE)


def ring_outside(folder):
    ring_row("ring_outside", "dad", stray=True).write(folder, RING_PROMISE)


def ring_extra_left(folder):
    ring_row("ring_extra_left", "dad", extra="left").write(folder, RING_PROMISE)


def ring_extra_right(folder):
    ring_row("ring_extra_right", "dad", extra="right").write(folder, RING_PROMISE)


def guard_pass(folder):
    ring_row("guard_pass", "dad").write(folder, GUARD_PROMISE)


def guard_cut(folder):
    ring_row("guard_cut", "dad", gap=(0.25, 0.75)).write(folder, GUARD_PROMISE)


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


def switch_pass(folder):
    switch_rings("switch_pass").write(folder, SWITCH_PROMISE)


def switch_p_cut(folder):
    switch_rings("switch_p_cut", p_gap=(0.25, 0.75)).write(folder, SWITCH_PROMISE)


def switch_n_cut(folder):
    switch_rings("switch_n_cut", n_gap=(0.25, 0.75)).write(folder, SWITCH_PROMISE)


def switch_n_slit(folder):
    switch_rings("switch_n_slit", n_gap=(0.5, 0.505)).write(folder, SWITCH_PROMISE)


def switch_pfet_in_p(folder):
    switch_rings("switch_pfet_in_p", pfet_in_p=True).write(folder, SWITCH_PROMISE)


def switch_n_dry(folder):
    switch_rings("switch_n_dry", well="device").write(folder, SWITCH_PROMISE)


def mos_pass(folder):
    mos_row("mos_pass").write(folder, MOS_PROMISE)


def mos_p_pass(folder):
    mos_row("mos_p_pass", device="pfet", tap="n").write(folder, MOS_PROMISE)


def mos_no_tap(folder):
    mos_row("mos_no_tap", tap=None).write(folder, MOS_PROMISE)


def mos_bare_tap(folder):
    mos_row("mos_bare_tap", contact=False).write(folder, MOS_PROMISE)


def mos_p_apart(folder):
    mos_row("mos_p_apart", device="pfet", tap="n", well="apart").write(folder, MOS_PROMISE)


# Draw cells that the sets give an unknown generator, or leave out
def widget_cell(folder):
    ring_row("widget_cell", "dad").write(folder, {**RING_PROMISE, "generator": "widget"})


def stray_cell(folder):
    ring_row("stray_cell", "dad").write(folder, RING_PROMISE)


CASES = [ring_pass, ring_n_pass, ring_n_dry, ring_p_wet, ring_nfet_in_n, ring_cut, ring_untied, ring_inward,
         ring_outside, ring_extra_left, ring_extra_right, guard_pass, guard_cut, pair_pass, pair_no_upper, pair_no_lower,
         mim_pass, mim_missing, mim_open, switch_pass, switch_p_cut, switch_n_cut, switch_n_slit,
         switch_pfet_in_p, switch_n_dry, mos_pass, mos_p_pass, mos_no_tap, mos_bare_tap, mos_p_apart,
         widget_cell, stray_cell]

if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: structure_cases.py FOLDER")
    os.makedirs(sys.argv[1], exist_ok=True)
    for case in CASES:
        case(sys.argv[1])
