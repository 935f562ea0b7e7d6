# Structure check of primitive cells

import json
import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SETS = os.path.join(ROOT, "prims", "sets.txt")
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon1": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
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

# What every cell of a generator type must have, whatever its sidecar says. A ring of
# "device" is one closed ring around all device diffusion, of the kind that the diffusion
# takes; "both" is a p ring around the nfet and an n ring around the pfet.
NEEDS = {
    "pair": {"matched": 1, "ring": "device", "end_dummies": 1, "dummy_rows": 2, "dummy_ring": 0, "body_tap": 0},
    "mirror": {"matched": 1, "ring": "device", "end_dummies": 1, "dummy_rows": 0, "dummy_ring": 0, "body_tap": 0},
    "switch": {"matched": 0, "ring": "both", "end_dummies": 0, "dummy_rows": 0, "dummy_ring": 0, "body_tap": 0},
    "guard_ring": {"matched": 0, "ring": "device", "end_dummies": 0, "dummy_rows": 0, "dummy_ring": 0, "body_tap": 0},
    "mim_array": {"matched": 1, "ring": "none", "end_dummies": 0, "dummy_rows": 0, "dummy_ring": 1, "body_tap": 0},
    "mos": {"matched": 0, "ring": "none", "end_dummies": 0, "dummy_rows": 0, "dummy_ring": 0, "body_tap": 1},
}
DEVICE = {"n": "nfet", "p": "pfet"}
BODY = {"n": "p", "p": "n"}
RING = {"n": "an n ring", "p": "a p ring"}

# Read the parameter sets with the generators' own reader, so that both take the same cells
READ_SETS = """
source [file join $::env(STRUCTURE_ROOT) prims check.tcl]
package require json::write
if {[catch {check::read_sets $::env(STRUCTURE_SETS)} sets]} {
    puts stderr $sets
    exit 1
}
set entries {}
dict for {cell params} $sets {
    set generator [expr {[dict exists $params generator] ? [dict get $params generator] : ""}]
    lappend entries $cell [json::write string $generator]
}
puts [json::write object {*}$entries]
"""


class CheckError(Exception):
    pass


def um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def flag(value, what):
    if isinstance(value, bool) or value in (0, 1):
        return int(value)
    raise CheckError(f"{what} must be 0 or 1, not {json.dumps(value)}")


def read_sets(path):
    environment = dict(os.environ, STRUCTURE_ROOT=ROOT, STRUCTURE_SETS=path)
    try:
        result = subprocess.run(["tclsh"], input=READ_SETS, capture_output=True, text=True, env=environment)
    except OSError as error:
        raise CheckError(f"cannot run tclsh to read {path}: {error}")
    if result.returncode != 0:
        message = (result.stderr.strip() or "no message").splitlines()[0]
        raise CheckError(f"cannot read the sets {path}: {message}")
    try:
        return json.loads(result.stdout)
    except ValueError as error:
        raise CheckError(f"cannot read the sets {path}: {error}")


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

    # Check the kind and every promise given
    if "cell" not in promise:
        raise CheckError(f"sidecar {sidecar} names no cell")
    if "matched" not in promise:
        raise CheckError(f"sidecar {sidecar} declares no kind (no \"matched\")")
    promise["matched"] = flag(promise["matched"], f"sidecar {sidecar}: matched")
    missing = [key for key in PROMISES if key not in promise]
    if promise["matched"] and missing:
        raise CheckError(f"sidecar {sidecar} of a matched cell lacks {', '.join(missing)}")
    if "ring" in promise and promise["ring"] not in ("p", "n", "none"):
        raise CheckError(f"sidecar {sidecar}: ring must be \"p\", \"n\" or \"none\", not {json.dumps(promise['ring'])}")
    for key in ("end_dummies", "dummy_ring"):
        if key in promise:
            promise[key] = flag(promise[key], f"sidecar {sidecar}: {key}")
    rows = promise.get("dummy_rows", 0)
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 0 or rows % 2:
        raise CheckError(f"sidecar {sidecar}: dummy_rows must be an even count, not {json.dumps(rows)}")
    return promise


def read_needs(generator, promise):
    # Take the type's needs and add what the sidecar asks for beyond them
    needs = dict(NEEDS[generator])
    needs["ring_kind"] = None
    shortfalls = []
    for key in ("matched", "end_dummies", "dummy_rows", "dummy_ring"):
        if key not in promise:
            continue
        if promise[key] < needs[key]:
            shortfalls.append(f"{key} {promise[key]} asks for less than a {generator} needs ({needs[key]})")
        needs[key] = max(needs[key], promise[key])

    # A ring kind in the sidecar says which ring it must be, and "none" asks for less
    asked = promise.get("ring")
    if asked == "none" and needs["ring"] != "none":
        rings = "a p ring and an n ring" if needs["ring"] == "both" else "a ring"
        shortfalls.append(f"ring \"none\" asks for less than a {generator} needs ({rings})")
    elif asked in ("p", "n") and needs["ring"] != "both":
        needs["ring"] = "device"
        needs["ring_kind"] = asked
    return needs, shortfalls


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

    # Give the implant of a tap or diffusion polygon, "p" or "n", or None when neither covers it whole
    def implant(self, polygon):
        shape = db.Region(polygon)
        if (shape - self.region("psdm")).is_empty():
            return "p"
        if (shape - self.region("nsdm")).is_empty():
            return "n"
        return None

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


def find_ring(taps):
    closed = [polygon for polygon in taps if polygon.holes()]
    if closed:
        return max(closed, key=lambda polygon: hole_region(polygon).area()), True
    if taps:
        return max(taps, key=lambda polygon: polygon.area()), False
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


def check_wells(cell, diffusions):
    # Hold each device diffusion to its well, the pfet inside an n-well and the nfet outside
    misses = []
    nwell = cell.region("nwell")
    for diffusion, kind in diffusions:
        shape = db.Region(diffusion)
        if kind == "p" and not (shape - nwell).is_empty():
            misses.append(("ring", "pfet diffusion outside the n-well", cell.place(diffusion)))
        elif kind == "n" and not (shape & nwell).is_empty():
            misses.append(("ring", "nfet diffusion inside the n-well", cell.place(diffusion)))
    return misses


def check_ring_well(cell, ring, kind, label, devices):
    # Put an n ring in the n-well of the pfet it holds, and keep a p ring out of every n-well
    ring_region = db.Region(ring)
    nwell = cell.region("nwell")
    if kind == "n":
        wells = nwell.interacting(db.Region(devices)) if devices else nwell
        bare = ring_region - wells
        if not bare.is_empty():
            return [("ring", f"{label} tap outside the n-well", cell.place(bare))]
    else:
        wet = ring_region & nwell
        if not wet.is_empty():
            return [("ring", f"{label} tap inside the n-well", cell.place(wet))]
    return []


def classify(cell, layer, what):
    misses = []
    pieces = []
    for polygon in cell.region(layer).each():
        kind = cell.implant(polygon)
        if kind is None:
            misses.append(("ring", f"{what} is neither n+ nor p+", cell.place(polygon)))
        else:
            pieces.append((polygon, kind))
    return pieces, misses


def check_device_ring(cell, asked):
    taps = list(cell.region("tap").each())
    ring, closed = find_ring(taps)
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

    # Match the ring's implant to the sidecar and to the diffusion that it holds
    diffusions, unknown = classify(cell, "diff", "diffusion")
    misses += unknown
    kind = cell.implant(ring)
    if kind is None:
        return misses + [("ring", "ring tap is neither n+ nor p+", cell.place(ring))]
    if asked is not None and kind != asked:
        misses.append(("ring", f"ring is {kind}+, but the sidecar asks for {RING[asked]}", cell.place(ring)))
    for diffusion, implant in diffusions:
        if BODY[implant] != kind:
            misses.append(("ring", f"{DEVICE[implant]} diffusion in {RING[kind]}", cell.place(diffusion)))

    # Check the wells
    devices = [diffusion for diffusion, implant in diffusions if implant == "p" and db.Region(diffusion).interacting(holes).count()]
    misses += check_ring_well(cell, ring, kind, f"{kind} ring", devices)
    return misses + check_wells(cell, diffusions)


def check_switch_rings(cell):
    taps, misses = classify(cell, "tap", "tap")
    diffusions, unknown = classify(cell, "diff", "diffusion")
    misses += unknown

    # Hold the nfet to a p ring and the pfet to an n ring, each closed round its own diffusion
    for kind in ("p", "n"):
        implant = BODY[kind]
        label = f"{kind} ring"
        devices = [diffusion for diffusion, each in diffusions if each == implant]
        if not devices:
            misses.append(("ring", f"no {DEVICE[implant]} diffusion", cell.centre()))
        ring, closed = find_ring([tap for tap, each in taps if each == kind])
        if ring is None:
            misses.append(("ring", f"no {label}", cell.centre()))
            continue
        if not closed:
            misses.append(("ring", f"{label} is not closed", gap_place(cell, ring)))
            continue
        holes = hole_region(ring)
        for diffusion in devices:
            outside = db.Region(diffusion) - holes
            if not outside.is_empty():
                misses.append(("ring", f"{DEVICE[implant]} diffusion outside the {label}", cell.place(outside)))
        held = [diffusion for diffusion in devices if db.Region(diffusion).interacting(holes).count()]
        misses += check_ring_well(cell, ring, kind, label, held)
    return misses + check_wells(cell, diffusions)


def check_body_tap(cell):
    # Find for each device a contacted tap of the body implant, an n tap in the pfet's own n-well
    misses = []
    diffusions, unknown = classify(cell, "diff", "diffusion")
    misses += [("body_tap", message, place) for rule, message, place in unknown]
    taps = [(tap, cell.implant(tap)) for tap in cell.region("tap").each()]
    contacts = cell.region("licon1")
    nwell = cell.region("nwell")
    for diffusion, implant in diffusions:
        body = BODY[implant]
        wells = nwell.interacting(db.Region(diffusion))
        found = False
        for tap, kind in taps:
            shape = db.Region(tap)
            if kind != body or (shape & contacts).is_empty():
                continue
            if body == "n" and (shape - wells).is_empty() and not wells.is_empty():
                found = True
            elif body == "p" and (shape & nwell).is_empty():
                found = True
        if not found:
            misses.append(("body_tap", f"no contacted {body}+ body tap for the {DEVICE[implant]}", cell.place(diffusion)))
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


def check_cell(cell, needs):
    # Require device diffusion for ring, gate and tap rules
    misses = []
    rules = [rule for rule in ("ring", "end_dummies", "dummy_rows", "body_tap") if needs[rule] not in ("none", 0)]
    if rules and cell.region("diff").is_empty():
        misses.append((rules[0], "no device diffusion", cell.centre()))
        rules = []

    # Run the rules of the type and of the sidecar
    if "ring" in rules:
        if needs["ring"] == "both":
            misses += check_switch_rings(cell)
        else:
            misses += check_device_ring(cell, needs["ring_kind"])
    if "end_dummies" in rules or "dummy_rows" in rules:
        ring, closed = find_ring(list(cell.region("tap").each()))
        ring_net = None if ring is None else cell.net("tap", ring)
        rows = find_rows(cell, ring_net)
        if "end_dummies" in rules:
            misses += check_end_dummies(cell, rows, ring_net)
        if "dummy_rows" in rules:
            misses += check_dummy_rows(cell, rows, needs["dummy_rows"], hole_region(ring) if closed else None)
    if "body_tap" in rules:
        misses += check_body_tap(cell)
    if needs["dummy_ring"]:
        misses += check_dummy_ring(cell)
    return misses


def check_file(gds_path, sets, sets_path):
    name = os.path.splitext(os.path.basename(gds_path))[0]
    try:
        if not os.path.isfile(gds_path):
            raise CheckError(f"no layout {gds_path}")
        promise = read_promise(gds_path)

        # Take the generator type from the sets, never from the sidecar
        cell_name = promise["cell"]
        if cell_name not in sets:
            raise CheckError(f"{cell_name} is not in {sets_path}")
        generator = sets[cell_name]
        if not generator:
            raise CheckError(f"{cell_name} has no generator in {sets_path}")
        if generator not in NEEDS:
            raise CheckError(f"{cell_name} has generator type '{generator}' in {sets_path}, which the check does not know")
        if "generator" in promise and promise["generator"] != generator:
            raise CheckError(f"the sidecar names generator {json.dumps(promise['generator'])}, but {sets_path} names {generator}")
        needs, shortfalls = read_needs(generator, promise)

        cell = Cell(gds_path, cell_name)
        misses = [("sidecar", shortfall, None) for shortfall in shortfalls] + check_cell(cell, needs)
    except (CheckError, RuntimeError) as error:
        print(f"structure: {name}: error: {error}", flush=True)
        return 0, 1

    for rule, message, place in misses:
        where = "" if place is None else f" at ({um(place[0])}, {um(place[1])})"
        print(f"structure: {name}: {rule}: {message}{where}", flush=True)
    if not misses:
        print(f"structure: {name}: pass", flush=True)
    return len(misses), 0


def main(arguments):
    sets_path = SETS
    if arguments[:1] == ["--sets"]:
        if len(arguments) < 2:
            arguments = []
        else:
            sets_path, arguments = arguments[1], arguments[2:]
    if not arguments:
        print("usage: structure.py [--sets SETS] GDS [GDS ...]", file=sys.stderr)
        return 1

    # Fail every cell when the sets cannot be read
    try:
        sets = read_sets(sets_path)
    except CheckError as error:
        for path in arguments:
            print(f"structure: {os.path.splitext(os.path.basename(path))[0]}: error: {error}", flush=True)
        print(f"structure: {len(arguments)} cells, 0 misses, {len(arguments)} errors")
        return 1

    # Check every layout and count
    misses = errors = 0
    for path in arguments:
        cell_misses, cell_errors = check_file(path, sets, sets_path)
        misses += cell_misses
        errors += cell_errors
    summary = f"structure: {len(arguments)} cells, {misses} misses"
    print(summary + (f", {errors} errors" if errors else ""))
    return 1 if misses or errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
