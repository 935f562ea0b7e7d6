# Structure check of matched cells

import json
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon1": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
CONNECTIONS = [
    ("poly", "licon1"), ("source_drain", "licon1"), ("tap", "licon1"), ("licon1", "li1"),
    ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"),
    ("via2", "met3"), ("met3", "via3_off"), ("via3_off", "met4"),
    ("capm", "via3_on"), ("via3_on", "met4"),
]
PROMISES = ("ring", "end_dummies", "dummy_rows", "dummy_ring")
GRID_TOLERANCE = 0.01
GAP_STEPS = (0.1, 0.2, 0.4, 0.8, 1.6, 3.2)


class CheckError(Exception):
    pass


def um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def flag(value, what):
    if isinstance(value, bool) or value in (0, 1):
        return int(value)
    raise CheckError(f"{what} must be 0 or 1, not {json.dumps(value)}")


def read_promise(gds_path):
    sidecar = os.path.splitext(gds_path)[0] + ".json"
    if not os.path.isfile(sidecar):
        raise CheckError(f"no sidecar {sidecar}")
    try:
        with open(sidecar) as handle:
            promise = json.load(handle)
    except (OSError, ValueError) as error:
        raise CheckError(f"cannot read sidecar {sidecar}: {error}")
    if not isinstance(promise, dict):
        raise CheckError(f"sidecar {sidecar} is not a JSON object")

    # Check the kind and the promises
    if "cell" not in promise:
        raise CheckError(f"sidecar {sidecar} names no cell")
    if "matched" not in promise:
        raise CheckError(f"sidecar {sidecar} declares no kind (no \"matched\")")
    promise["matched"] = flag(promise["matched"], f"sidecar {sidecar}: matched")
    if not promise["matched"]:
        return promise
    missing = [key for key in PROMISES if key not in promise]
    if missing:
        raise CheckError(f"sidecar {sidecar} of a matched cell lacks {', '.join(missing)}")
    if promise["ring"] not in ("p", "n", "none"):
        raise CheckError(f"sidecar {sidecar}: ring must be \"p\", \"n\" or \"none\", not {json.dumps(promise['ring'])}")
    promise["end_dummies"] = flag(promise["end_dummies"], f"sidecar {sidecar}: end_dummies")
    promise["dummy_ring"] = flag(promise["dummy_ring"], f"sidecar {sidecar}: dummy_ring")
    rows = promise["dummy_rows"]
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 0 or rows % 2:
        raise CheckError(f"sidecar {sidecar}: dummy_rows must be an even count, not {json.dumps(rows)}")
    return promise


def inner_point(polygon):
    pieces = polygon.decompose_trapezoids()
    piece = max(pieces, key=lambda part: part.area())
    points = list(piece.each_point())
    return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


class Cell:
    def __init__(self, gds_path, name):
        # Read the layout and flatten it
        self.layout = db.Layout()
        try:
            self.layout.read(gds_path)
        except RuntimeError as error:
            raise CheckError(f"cannot read {gds_path}: {str(error).splitlines()[0]}")
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{gds_path} has {len(tops)} top cells, not one")
        self.top = tops[0]
        if self.top.name != name:
            raise CheckError(f"top cell is {self.top.name}, but the sidecar names {name}")
        self.layout.flatten(self.top.cell_index(), -1, True)
        self.dbu = self.layout.dbu
        self.regions = {}
        self.l2n = None

    def region(self, name):
        if name not in self.regions:
            index = self.layout.layer(*LAYERS[name])
            self.regions[name] = db.Region(self.top.begin_shapes_rec(index)).merged()
        return self.regions[name]

    def place(self, item):
        box = item if isinstance(item, db.Box) else item.bbox()
        return (box.center().x * self.dbu, box.center().y * self.dbu)

    def centre(self):
        return self.place(self.top)

    def extract(self):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.layers = {name: self.l2n.make_layer(self.layout.layer(*spec), name) for name, spec in LAYERS.items()}

        # Split diffusion at the gates so that source and drain stay apart. Split via3 at
        # the capm edge too, because a via3 over capm also lies over the bottom plate's met3.
        derived = {
            "source_drain": self.layers["diff"] - self.layers["poly"],
            "via3_on": self.layers["via3"] & self.layers["capm"],
            "via3_off": self.layers["via3"] - self.layers["capm"],
        }
        for name, region in derived.items():
            self.l2n.register(region, name)
            self.layers[name] = region

        # Connect the layers
        for name in set(name for pair in CONNECTIONS for name in pair):
            self.l2n.connect(self.layers[name])
        for first, second in CONNECTIONS:
            self.l2n.connect(self.layers[first], self.layers[second])
        self.l2n.extract_netlist()

    def net(self, name, polygon):
        if self.l2n is None:
            self.extract()
        net = self.l2n.probe_net(self.layers[name], inner_point(polygon))
        return None if net is None else net.cluster_id


def hole_region(polygon):
    holes = db.Region()
    for index in range(polygon.holes()):
        holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return holes.merged()


def find_ring(cell):
    tap = list(cell.region("tap").each())
    closed = [polygon for polygon in tap if polygon.holes()]
    if closed:
        return max(closed, key=lambda polygon: hole_region(polygon).area()), True
    if tap:
        return max(tap, key=lambda polygon: polygon.area()), False
    return None, False


def gap_place(cell, polygon):
    shape = db.Region(polygon)

    # Close the ring by growing and shrinking it, and take what that fills as the gap
    for step in GAP_STEPS:
        size = int(round(step / cell.dbu))
        closed = shape.sized(size).sized(-size)
        if any(piece.holes() for piece in closed.each()):
            gap = max((closed - shape).each(), key=lambda piece: piece.area(), default=None)
            if gap is not None:
                return cell.place(gap)
    return cell.place(polygon)


def check_ring(cell, promise, ring, closed):
    if ring is None:
        return [("ring", "no tap ring", cell.centre())]
    if not closed:
        return [("ring", "ring is not closed", gap_place(cell, ring))]

    # Find diffusion outside the hole
    misses = []
    holes = hole_region(ring)
    for diffusion in cell.region("diff").each():
        outside = db.Region(diffusion) - holes
        if not outside.is_empty():
            misses.append(("ring", "diffusion outside the ring", cell.place(outside)))

    # Check the well under the ring
    ring_region = db.Region(ring)
    nwell = cell.region("nwell")
    if promise["ring"] == "n":
        bare = ring_region - nwell
        if not bare.is_empty():
            misses.append(("ring", "n ring tap outside the n-well", cell.place(bare)))
    else:
        wet = ring_region & nwell
        if not wet.is_empty():
            misses.append(("ring", "p ring tap inside the n-well", cell.place(wet)))
    return misses


def find_rows(cell, ring_net):
    # Order each row's gates by x and find those tied to the ring
    rows = []
    poly = cell.region("poly")
    for diffusion in cell.region("diff").each():
        gates = sorted((db.Region(diffusion) & poly).each(), key=lambda gate: gate.bbox().left)
        tied = [ring_net is not None and cell.net("poly", gate) == ring_net for gate in gates]
        rows.append({"diffusion": diffusion, "gates": gates, "tied": tied})
    return rows


def check_end_dummies(cell, rows, ring_net):
    if ring_net is None:
        return [("end_dummies", "no tap to tie the dummy gates to", cell.centre())]
    misses = []
    for row in rows:
        if not row["gates"]:
            misses.append(("end_dummies", "row has no gate", cell.place(row["diffusion"])))
            continue
        ends = {0, len(row["gates"]) - 1}
        for index in sorted(ends):
            if not row["tied"][index]:
                misses.append(("end_dummies", "end gate is not a dummy", cell.place(row["gates"][index])))
    return misses


def check_dummy_rows(cell, rows, count, holes):
    if holes is not None:
        rows = [row for row in rows if (db.Region(row["diffusion"]) - holes).is_empty()]

    # Group rows that share a height into levels, lowest first
    levels = []
    for row in sorted(rows, key=lambda row: row["diffusion"].bbox().bottom):
        box = row["diffusion"].bbox()
        if levels and box.bottom < levels[-1]["top"]:
            levels[-1]["rows"].append(row)
            levels[-1]["top"] = max(levels[-1]["top"], box.top)
        else:
            levels.append({"rows": [row], "top": box.top})
    for level in levels:
        tied = [tie for row in level["rows"] for tie in row["tied"]]
        level["dummy"] = bool(tied) and all(tied)
        level["active"] = not all(tied)
        level["box"] = db.Region([row["diffusion"] for row in level["rows"]]).bbox()

    # Find dummy levels below and above the active ones
    active = [index for index, level in enumerate(levels) if level["active"]]
    if not active:
        return [("dummy_rows", "no active row between the dummy rows", cell.centre())]
    misses = []
    half = count // 2
    lowest, highest = active[0], active[-1]
    if lowest < half or not all(level["dummy"] for level in levels[:half]):
        misses.append(("dummy_rows", "no dummy row below", cell.place(levels[lowest]["box"])))
    if len(levels) - 1 - highest < half or not all(level["dummy"] for level in levels[len(levels) - half:]):
        misses.append(("dummy_rows", "no dummy row above", cell.place(levels[highest]["box"])))
    return misses


def grid_lines(values):
    values = sorted(values)
    lines = [values[0]]
    for value in values[1:]:
        if value - lines[-1] > GRID_TOLERANCE:
            lines.append(value)
    if len(lines) == 1:
        return lines, True
    pitch = min(second - first for first, second in zip(lines, lines[1:]))
    steps = [(line - lines[0]) / pitch for line in lines]
    regular = all(abs(step - round(step)) * pitch <= GRID_TOLERANCE for step in steps)
    return [lines[0] + index * pitch for index in range(round(steps[-1]) + 1)], regular


def check_dummy_ring(cell):
    units = list(cell.region("capm").each())
    if not units:
        return [("dummy_ring", "no MIM units (capm)", cell.centre())]
    centres = [cell.place(unit) for unit in units]
    columns, regular_x = grid_lines([x for x, y in centres])
    rows, regular_y = grid_lines([y for x, y in centres])
    if not (regular_x and regular_y):
        return [("dummy_ring", "units are not on a regular grid", cell.centre())]

    # Put each unit on its grid site
    pitch_x = columns[1] - columns[0] if len(columns) > 1 else 1.0
    pitch_y = rows[1] - rows[0] if len(rows) > 1 else 1.0
    sites = {}
    for unit, (x, y) in zip(units, centres):
        sites[(round((x - columns[0]) / pitch_x), round((y - rows[0]) / pitch_y))] = unit
    misses = []
    if len(columns) < 3 or len(rows) < 3:
        misses.append(("dummy_ring", f"grid of {len(columns)} by {len(rows)} units has no inner unit", cell.centre()))

    # Compare the plates of every site, outer units shorted and inner ones not
    for row, y in enumerate(rows):
        for column, x in enumerate(columns):
            unit = sites.get((column, row))
            if unit is None:
                misses.append(("dummy_ring", "missing unit", (x, y)))
                continue
            top = cell.net("capm", unit)
            bottom = cell.net("met3", unit)
            dummy = top is not None and top == bottom
            outer = row in (0, len(rows) - 1) or column in (0, len(columns) - 1)
            if outer and not dummy:
                misses.append(("dummy_ring", "outer unit is not a dummy", (x, y)))
            elif not outer and dummy:
                misses.append(("dummy_ring", "inner unit is shorted like a dummy", (x, y)))
    return misses


def check_matched(cell, promise):
    # Require device diffusion for ring and gate rules
    misses = []
    ring, closed = find_ring(cell)
    promised = [rule for rule in ("ring", "end_dummies", "dummy_rows") if promise[rule] not in ("none", 0)]
    if promised and cell.region("diff").is_empty():
        misses.append((promised[0], "no device diffusion", cell.centre()))
        promised = []

    # Run the promised rules
    if "ring" in promised:
        misses += check_ring(cell, promise, ring, closed)
    if "end_dummies" in promised or "dummy_rows" in promised:
        ring_net = None if ring is None else cell.net("tap", ring)
        rows = find_rows(cell, ring_net)
        if "end_dummies" in promised:
            misses += check_end_dummies(cell, rows, ring_net)
        if "dummy_rows" in promised:
            misses += check_dummy_rows(cell, rows, promise["dummy_rows"], hole_region(ring) if closed else None)
    if promise["dummy_ring"]:
        misses += check_dummy_ring(cell)
    return misses


def check_file(gds_path):
    name = os.path.splitext(os.path.basename(gds_path))[0]
    try:
        if not os.path.isfile(gds_path):
            raise CheckError(f"no layout {gds_path}")
        promise = read_promise(gds_path)
        cell = Cell(gds_path, promise["cell"])
        if not promise["matched"]:
            print(f"structure: {name}: pass (not matched)", flush=True)
            return 0, 0
        misses = check_matched(cell, promise)
    except (CheckError, RuntimeError) as error:
        print(f"structure: {name}: error: {error}", flush=True)
        return 0, 1

    for rule, message, (x, y) in misses:
        print(f"structure: {name}: {rule}: {message} at ({um(x)}, {um(y)})", flush=True)
    if not misses:
        print(f"structure: {name}: pass", flush=True)
    return len(misses), 0


def main(paths):
    if not paths:
        print("usage: structure.py GDS [GDS ...]", file=sys.stderr)
        return 1
    # Check every layout and count
    misses = errors = 0
    for path in paths:
        cell_misses, cell_errors = check_file(path)
        misses += cell_misses
        errors += cell_errors
    summary = f"structure: {len(paths)} cells, {misses} misses"
    print(summary + (f", {errors} errors" if errors else ""))
    return 1 if misses or errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
