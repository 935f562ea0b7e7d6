# Length-of-diffusion test layouts

import os
import sys

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "poly": (66, 20), "licon1": (66, 44), "li1": (67, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "nwell": (64, 20),
}
LABELS = {"poly": (66, 5), "li1": (67, 5)}
IMPLANT = {"nfet": "nsdm", "pfet": "psdm"}
CONTACT = 0.17
POLY_END = 0.3


class Drawing:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    # Draw a strip along x from x0 to x1, its gates (x, l, net) crossing it, and its source and
    # drain regions contacted on li and labelled with the names in regions, None for no label
    def row(self, device, x0, x1, width, gates, regions):
        self.rect("diff", x0, 0, x1, width)
        self.rect(IMPLANT[device], x0, 0, x1, width)
        if device == "pfet":
            self.rect("nwell", x0 - 0.2, -0.2, x1 + 0.2, width + 0.2)
        edges = [x0] + [value for x, l, net in gates for value in (x, x + l)] + [x1]
        for x, l, net in gates:
            self.rect("poly", x, -POLY_END, x + l, width + POLY_END)
            if net:
                self.label("poly", net, x + l / 2, width + POLY_END / 2)
        for (left, right), net in zip(zip(edges[::2], edges[1::2]), regions):
            middle = (left + right) / 2
            if right - left < CONTACT:
                continue
            self.rect("licon1", middle - CONTACT / 2, 0.2, middle + CONTACT / 2, 0.2 + CONTACT)
            self.rect("li1", middle - CONTACT / 2 - 0.05, 0.1, middle + CONTACT / 2 + 0.05, 0.3 + CONTACT)
            if net:
                self.label("li1", net, middle, 0.2 + CONTACT / 2)

    def write(self, folder):
        self.layout.write(os.path.join(folder, self.name + ".gds"))
        print(f"cases: wrote {self.name}", flush=True)


# Three gates of distinct nets on one nfet strip from x 0 to 4.2
def lod_row(folder, name="lod_row", last="N3"):
    drawing = Drawing(name)
    gates = [(0.5, 0.5, "GA"), (1.8, 0.5, "GB"), (3.0, 0.5, "GC")]
    drawing.row("nfet", 0.0, 4.2, 1.0, gates, ["N0", "N1", "N2", last])
    drawing.write(folder)


def lod_unlabelled(folder):
    lod_row(folder, "lod_unlabelled", None)


# Two gates across a pfet strip along y from 0 to 3.0
def lod_column(folder):
    drawing = Drawing("lod_column")
    drawing.rect("diff", 0.0, 0.0, 1.0, 3.0)
    drawing.rect("psdm", 0.0, 0.0, 1.0, 3.0)
    drawing.rect("nwell", -0.2, -0.2, 1.2, 3.2)
    for y, net in ((0.6, "GD"), (1.9, "GE")):
        drawing.rect("poly", -POLY_END, y, 1.0 + POLY_END, y + 0.4)
        drawing.label("poly", net, 1.0 + POLY_END / 2, y + 0.2)
    for y0, y1, net in ((0.0, 0.6, "P0"), (1.0, 1.9, "P1"), (2.3, 3.0, "P2")):
        middle = (y0 + y1) / 2
        drawing.rect("licon1", 0.4, middle - CONTACT / 2, 0.4 + CONTACT, middle + CONTACT / 2)
        drawing.rect("li1", 0.35, middle - CONTACT / 2 - 0.05, 0.45 + CONTACT, middle + CONTACT / 2 + 0.05)
        drawing.label("li1", net, 0.4 + CONTACT / 2, middle)
    drawing.write(folder)


# Two fingers of one device round a shared source, drains joined on li, gates joined on poly
def lod_group(folder):
    drawing = Drawing("lod_group")
    gates = [(0.5, 0.5, "G"), (1.6, 0.5, None)]
    drawing.row("nfet", 0.0, 2.6, 1.0, gates, ["D", "S", None])
    drawing.rect("poly", 0.5, -POLY_END - 0.2, 2.1, -POLY_END + 0.1)
    drawing.rect("li1", 0.08, 0.1, 0.42, 1.6)
    drawing.rect("li1", 2.18, 0.1, 2.52, 1.6)
    drawing.rect("li1", 0.08, 1.4, 2.52, 1.6)
    drawing.write(folder)


# A gate over the right end of its strip, with no drain on that side
def lod_end(folder):
    drawing = Drawing("lod_end")
    gates = [(0.5, 0.5, "GA"), (1.5, 0.5, "GB")]
    drawing.row("nfet", 0.0, 2.0, 1.0, gates, ["N0", "N1", None])
    drawing.rect("poly", 1.5, -POLY_END, 2.2, 1.0 + POLY_END)
    drawing.write(folder)


# A strip that narrows to half its width beyond the last gate
def lod_notch(folder):
    drawing = Drawing("lod_notch")
    gates = [(0.5, 0.5, "GA")]
    drawing.row("nfet", 0.0, 1.5, 1.0, gates, ["N0", "N1"])
    drawing.rect("diff", 1.5, 0.0, 2.5, 0.5)
    drawing.rect("nsdm", 1.5, 0.0, 2.5, 0.5)
    drawing.write(folder)


CASES = [lod_row, lod_unlabelled, lod_column, lod_group, lod_end, lod_notch]

if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: lod_cases.py FOLDER")
    os.makedirs(sys.argv[1], exist_ok=True)
    for case in CASES:
        case(sys.argv[1])
