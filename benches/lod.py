# Length-of-diffusion bench

import math
import os
import re
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYOUT = "build/gds/{cell}.gds"
DECKS = ["benches/pair.sp", "benches/mirror.sp"]
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
}
LABELS = {"poly": (66, 5), "li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
CONNECTIONS = [
    ("poly", "licon1"), ("source_drain", "licon1"), ("tap", "licon1"), ("licon1", "li1"),
    ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"),
    ("via2", "met3"), ("met3", "via3_off"), ("via3_off", "met4"),
    ("capm", "via3_on"), ("via3_on", "met4"),
]
MODELS = {"sky130_fd_pr__nfet_01v8_lvt": "n", "sky130_fd_pr__pfet_01v8_lvt": "p"}
DEVICE = {"n": "nfet", "p": "pfet"}
SPICEINIT = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set numdgt=10"]
ECHO_FIGURE = re.compile(r'^echo\s+"(\w+) = \$&\w+"\s*$')
ECHO_LABEL = re.compile(r'^echo\s+"([^"$=]*)"\s*$')
FAILED_RUN = re.compile(r"^\s*(error|fatal)\b|aborted|unknown subckt|could not find", re.IGNORECASE)


class LodError(Exception):
    pass


def um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


# Tell how a one-unit sliver beside a gate edge lies in a region: "full", "none" or "part"
def cover(region, box):
    sliver = db.Region(box)
    if (sliver & region).is_empty():
        return "none"
    return "full" if (sliver - region).is_empty() else "part"


class Layout:
    def __init__(self, path, name=None):
        if not os.path.isfile(path):
            raise LodError(f"no layout {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise LodError(f"cannot read {path}: {str(error).splitlines()[0]}")
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise LodError(f"{path} has {len(tops)} top cells, not one")
        self.top = tops[0]
        if name is not None and self.top.name != name:
            raise LodError(f"{path} holds cell {self.top.name}, not {name}")
        self.name = self.top.name
        self.dbu = self.layout.dbu

        # Extract the nets, named by the labels on each layer
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.layers = {key: self.l2n.make_layer(self.layout.layer(*spec), key) for key, spec in LAYERS.items()}
        derived = {
            "source_drain": self.layers["diff"] - self.layers["poly"],
            "via3_on": self.layers["via3"] & self.layers["capm"],
            "via3_off": self.layers["via3"] - self.layers["capm"],
        }
        for key, region in derived.items():
            self.l2n.register(region, key)
            self.layers[key] = region
        texts = {key: self.l2n.make_text_layer(self.layout.layer(*spec), key + "_label") for key, spec in LABELS.items()}
        for key in set(key for pair in CONNECTIONS for key in pair):
            self.l2n.connect(self.layers[key])
        for first, second in CONNECTIONS:
            self.l2n.connect(self.layers[first], self.layers[second])
        for key, text in texts.items():
            self.l2n.connect(self.layers[key], text)
        self.l2n.extract_netlist()

    def place(self, box):
        return f"({um(box.center().x * self.dbu)}, {um(box.center().y * self.dbu)})"

    def net(self, layer, point):
        net = self.l2n.probe_net(self.layers[layer], point)
        return net.name if net is not None and net.name else None

    def implant(self, box):
        gate = db.Region(box)
        for kind, layer in (("p", "psdm"), ("n", "nsdm")):
            if (gate - self.layers[layer]).is_empty():
                return kind
        raise LodError(f"{self.name}: gate at {self.place(box)} is neither under n+ nor p+ implant")

    # Measure every gate, SA on its left (or lower) side and SB on its right (or upper) side.
    # The kit's BSIM4 model adds 1/(SA + L/2) and 1/(SB + L/2), so either side may be SA.
    def gates(self):
        diffusion = self.layers["diff"].merged()
        source_drain = self.layers["source_drain"]
        strips = [(polygon, db.Region(polygon)) for polygon in diffusion.each()]
        crossings = (diffusion & self.layers["poly"]).merged().each()
        found = []
        for polygon in sorted(crossings, key=lambda polygon: (polygon.bbox().center().y, polygon.bbox().center().x)):
            box = polygon.bbox()
            where = self.place(box)
            if not polygon.is_box():
                raise LodError(f"{self.name}: gate at {where} is not a rectangle")

            # Find the channel direction from the sides that have source or drain
            sides = {
                "left": cover(source_drain, db.Box(box.left - 1, box.bottom, box.left, box.top)),
                "right": cover(source_drain, db.Box(box.right, box.bottom, box.right + 1, box.top)),
                "lower": cover(source_drain, db.Box(box.left, box.bottom - 1, box.right, box.bottom)),
                "upper": cover(source_drain, db.Box(box.left, box.top, box.right, box.top + 1)),
            }
            partial = [side for side, state in sides.items() if state == "part"]
            if partial:
                raise LodError(f"{self.name}: gate at {where} has source or drain along part of its {partial[0]} side")
            across = sides["left"] == "full" or sides["right"] == "full"
            along = sides["lower"] == "full" or sides["upper"] == "full"
            if across and along:
                raise LodError(f"{self.name}: gate at {where} has diffusion on three or four sides")
            if not across and not along:
                raise LodError(f"{self.name}: gate at {where} has no source or drain")
            first, second = ("left", "right") if across else ("lower", "upper")
            for side in (first, second):
                if sides[side] != "full":
                    raise LodError(f"{self.name}: gate at {where} is at the end of its diffusion, with no source or drain on its {side} side")

            # Cut the strip to the gate's width and measure to both ends
            strip = next(polygon for polygon, region in strips if region.interacting(db.Region(box)).count())
            outer = strip.bbox()
            band = db.Box(outer.left, box.bottom, outer.right, box.top) if across else db.Box(box.left, outer.bottom, box.right, outer.top)
            pieces = [piece for piece in (db.Region(strip) & db.Region(band)).merged().each()
                      if db.Region(piece).interacting(db.Region(box)).count()]
            if len(pieces) != 1 or not pieces[0].is_box():
                raise LodError(f"{self.name}: the diffusion of the gate at {where} is not straight along its width")
            reach = pieces[0].bbox()
            if across:
                sa, sb = box.left - reach.left, reach.right - box.right
                w, l = box.height(), box.width()
                points = (db.Point(box.left - 1, box.center().y), db.Point(box.right + 1, box.center().y))
            else:
                sa, sb = box.bottom - reach.bottom, reach.top - box.top
                w, l = box.width(), box.height()
                points = (db.Point(box.center().x, box.bottom - 1), db.Point(box.center().x, box.top + 1))

            found.append({
                "place": where, "x": box.center().x, "y": box.center().y, "type": self.implant(box),
                "w": w * self.dbu, "l": l * self.dbu, "sa": sa * self.dbu, "sb": sb * self.dbu,
                "gate": self.net("poly", box.center()),
                "nets": tuple(self.net("source_drain", point) for point in points),
            })
        return found


def describe(gate):
    nets = " ".join(net or "(unlabelled)" for net in gate["nets"])
    return (f"gate {gate['place']} {DEVICE[gate['type']]} w {um(gate['w'])} l {um(gate['l'])} "
            f"gate {gate['gate'] or '(unlabelled)'} nets {nets} sa {um(gate['sa'])} sb {um(gate['sb'])}")


# Join continuation lines, keeping the number of each line's first physical line
def logical_lines(path):
    try:
        with open(path) as handle:
            physical = handle.read().splitlines()
    except OSError as error:
        raise LodError(f"cannot read netlist {path}: {error.strerror}")
    lines = []
    for number, text in enumerate(physical, 1):
        if text.startswith("+") and lines:
            lines[-1][1] += " " + text[1:].strip()
        else:
            lines.append([number, text])
    return lines


class Netlist:
    def __init__(self, path):
        self.lines = logical_lines(path)
        self.cells = {}
        cell = None
        for index, (number, text) in enumerate(self.lines):
            where = f"{path}:{number}"
            tokens = text.split()
            if not tokens or tokens[0].startswith("*"):
                continue
            head = tokens[0].lower()
            if head == ".subckt":
                if cell is not None or len(tokens) < 2:
                    raise LodError(f"{where}: unexpected .subckt")
                cell = {"name": tokens[1], "ports": [token for token in tokens[2:] if "=" not in token],
                        "devices": [], "resistors": []}
                self.cells[cell["name"]] = cell
            elif head == ".ends":
                if cell is None:
                    raise LodError(f"{where}: .ends outside a subcircuit")
                cell = None
            elif cell is None:
                raise LodError(f"{where}: cannot read '{text.strip()}' outside a subcircuit")
            elif head.startswith("x"):
                cell["devices"].append(self.device(tokens, where, index))
            elif head.startswith("r") and len(tokens) >= 4:
                cell["resistors"].append((tokens[1], tokens[2]))
            elif head.startswith("c") and len(tokens) >= 4:
                continue
            else:
                raise LodError(f"{where}: cannot read '{text.strip()}'")
        if cell is not None:
            raise LodError(f"{path}: subcircuit {cell['name']} has no .ends")

    @staticmethod
    def device(tokens, where, index):
        positional = [token for token in tokens[1:] if "=" not in token]
        params = {}
        for token in tokens[1:]:
            if "=" in token:
                key, _, value = token.partition("=")
                params[key.lower()] = value
        if len(positional) != 5 or positional[-1] not in MODELS:
            raise LodError(f"{where}: {tokens[0]} is not a four-terminal {' or '.join(sorted(MODELS))}")
        for key in ("sa", "sb", "sd"):
            if key in params:
                raise LodError(f"{where}: {tokens[0]} already has {key}")
        try:
            w, l = float(params["w"]), float(params["l"])
        except (KeyError, ValueError):
            raise LodError(f"{where}: {tokens[0]} has no plain w and l")
        drain, gate, source, body, model = positional
        return {"name": tokens[0], "line": index, "type": MODELS[model], "w": w, "l": l,
                "drain": drain, "gate": gate, "source": source, "body": body}


# Give each node the port that wire resistors join it to, or None
def port_nets(cell, where):
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second in cell["resistors"]:
        if "0" not in (first, second):
            parent[find(first)] = find(second)
    ports = {}
    for port in cell["ports"]:
        root = find(port)
        if root in ports and ports[root] != port:
            raise LodError(f"{where}: ports {ports[root]} and {port} are joined by wire resistors")
        ports[root] = port
    return lambda node: ports.get(find(node))


def key_text(key):
    kind, w, l, gate, nets = key
    return f"{DEVICE[kind]} w {um(w / 1000)} l {um(l / 1000)} gate {gate} nets {' '.join(nets)}"


# Match the devices of one subcircuit to the gates of its layout, group by group
def match(cell, gates, where, order="drawn"):
    net_of = port_nets(cell, where)
    groups = {}
    misses = []
    for gate in gates:
        if gate["gate"] is None or None in gate["nets"]:
            misses.append(f"{describe(gate)} has a net with no label")
            continue
        key = (gate["type"], round(gate["w"] * 1000), round(gate["l"] * 1000), gate["gate"], tuple(sorted(gate["nets"])))
        groups.setdefault(key, ([], []))[0].append(gate)
    for device in cell["devices"]:
        nets = [net_of(device[terminal]) for terminal in ("gate", "drain", "source")]
        if None in nets:
            misses.append(f"device {device['name']} has a terminal on no port")
            continue
        key = (device["type"], round(device["w"] * 1000), round(device["l"] * 1000), nets[0], tuple(sorted(nets[1:])))
        groups.setdefault(key, ([], []))[1].append(device)

    # Pair each group's gates, from left to right, with its devices in netlist order. The order
    # "rotate" shifts the gates by one, to show how much the order moves the figures, because
    # with wire resistance the fingers of a group are not exactly parallel.
    assigned = []
    for key, (members, devices) in groups.items():
        names = " ".join(device["name"] for device in devices)
        places = " ".join(gate["place"] for gate in members)
        if not members:
            misses.append(f"device {names} has no gate in the layout ({key_text(key)})")
            continue
        if not devices:
            misses.append(f"gate {places} has no device in the netlist ({key_text(key)})")
            continue
        if len(members) != len(devices):
            misses.append(f"devices {names} against gates {places} ({key_text(key)})")
            continue
        members = sorted(members, key=lambda gate: (gate["x"], gate["y"]))
        if order == "rotate":
            members = members[1:] + members[:1]
        assigned += list(zip(devices, members))
    if misses:
        raise LodError(f"{where}: cannot match: " + "; ".join(misses))
    return assigned, len(groups)


def annotate(netlist_path, out_path, layout=LAYOUT, order="drawn"):
    netlist = Netlist(netlist_path)
    if not netlist.cells:
        raise LodError(f"{netlist_path} holds no subcircuit")
    extra = {}
    for name, cell in netlist.cells.items():
        path = layout.format(cell=name)
        gates = Layout(path if os.path.isabs(path) else os.path.join(ROOT, path), name).gates()
        assigned, count = match(cell, gates, f"{netlist_path}: {name}", order)
        for device, gate in assigned:
            extra[device["line"]] = f" sa={gate['sa']:.3f} sb={gate['sb']:.3f}"
        print(f"lod: {name}: {len(assigned)} devices matched to gates in {count} groups", flush=True)
    with open(out_path, "w") as handle:
        handle.write(f"* generated by benches/lod.py from {netlist_path}, with sa and sb measured from the layouts\n")
        for index, (number, text) in enumerate(netlist.lines):
            handle.write(text + extra.get(index, "") + "\n")
    return netlist


# Read a bench deck, without its title and .end, with its figures and labels
def read_deck(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LodError(f"cannot read deck {path}: {error.strerror}")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    figures = [match.group(1) for match in map(ECHO_FIGURE.match, body) if match]
    labels = {match.group(1) for match in map(ECHO_LABEL.match, body) if match}
    cells = [line.split()[-1] for line in body if line[:1] in "xX" and line.split()]
    if not figures:
        raise LodError(f"deck {path} prints no figure")
    return body, figures, labels, cells


def run_deck(name, deck_path, header, netlist, cells, folder, corner):
    body, figures, labels, wanted = read_deck(deck_path)
    missing = [cell for cell in wanted if cell not in cells]
    if missing:
        raise LodError(f"{deck_path} uses {', '.join(missing)}, which the extracted netlist lacks (add them to the bench's cells)")
    deck = os.path.join(folder, f"lod_{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join([f"* lod {name} bench at {corner}: generated by benches/lod.py from {deck_path}",
                                f".include {header}", f".include {netlist}", *body, ".end"]) + "\n")

    # Run one ngspice at a time and keep its log
    print(f"lod: running {os.path.basename(deck)} at {corner}", flush=True)
    log_path = os.path.join(folder, f"lod_{name}.log")
    try:
        with open(log_path, "w") as log:
            status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise LodError(f"cannot run ngspice: {error.strerror}")
    with open(log_path) as handle:
        output = handle.read().splitlines()
    failed = [line.strip() for line in output if FAILED_RUN.search(line)]
    if status != 0 or failed:
        raise LodError(f"ngspice failed on {deck} (status {status}): {failed[0] if failed else 'see ' + log_path}")

    # Pass on the labels and figures, every one a finite number
    printed = []
    for line in output:
        text = line.strip()
        if text in labels:
            printed.append(text)
            continue
        parts = text.split(" = ")
        if len(parts) == 2 and parts[0] in figures:
            try:
                value = float(parts[1])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise LodError(f"{deck}: {text} is not a number")
            printed.append(text)
    count = sum(1 for line in printed if " = " in line)
    if count != len(figures):
        raise LodError(f"{deck} printed {count} figures, not {len(figures)}")
    return printed


def read_options(arguments, allowed):
    options = {"layout": LAYOUT, "decks": ",".join(DECKS), "order": "drawn"}
    while arguments:
        option = arguments.pop(0)
        if option not in allowed or not arguments:
            raise LodError(f"unknown option {option}")
        value = arguments.pop(0)
        if option == "--order" and value not in ("drawn", "rotate"):
            raise LodError(f"unknown order {value}")
        options[option[2:]] = value
    return options


def bench(arguments):
    options = read_options(arguments, ("--layout", "--decks", "--order"))
    environment = {}
    for key in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        if not os.environ.get(key):
            raise LodError(f"{key} is not set")
        environment[key] = os.environ[key]
    folder = environment["SIGNOFF_DIR"]
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICEINIT) + "\n")

    # Annotate the extracted netlist, then run each deck on it
    netlist_path = os.path.join(folder, "lod_cells.spice")
    netlist = annotate(environment["SIGNOFF_NETLIST"], netlist_path, options["layout"], options["order"])
    for deck in options["decks"].split(","):
        name = os.path.splitext(os.path.basename(deck))[0]
        path = deck if os.path.isabs(deck) else os.path.join(ROOT, deck)
        for line in run_deck(name, path, environment["SIGNOFF_HEADER"], netlist_path, netlist.cells,
                             folder, environment["SIGNOFF_CORNER"]):
            print(line, flush=True)


def main(arguments):
    if not arguments or arguments[0] not in ("measure", "annotate", "bench"):
        print("usage: lod.py measure GDS ... | annotate NETLIST OUT [--layout PATTERN] [--order drawn|rotate]"
              " | bench [--layout PATTERN] [--decks DECK,DECK] [--order drawn|rotate]", file=sys.stderr)
        return 1
    command, arguments = arguments[0], arguments[1:]
    try:
        if command == "measure":
            if not arguments:
                raise LodError("no layout given")
            for path in arguments:
                layout = Layout(path)
                for gate in layout.gates():
                    print(f"lod: {layout.name}: {describe(gate)}", flush=True)
        elif command == "annotate":
            if len(arguments) < 2:
                raise LodError("annotate needs a netlist and an output path")
            options = read_options(arguments[2:], ("--layout", "--order"))
            annotate(arguments[0], arguments[1], options["layout"], options["order"])
        else:
            bench(list(arguments))
    except (LodError, RuntimeError) as error:
        print(f"lod: error: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
