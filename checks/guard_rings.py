import argparse
import ast
import os
import re
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
}

TRANSISTORS = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"}
CAPACITORS = {"sky130_fd_pr__cap_mim_m3_1"}

RING_NAMES = {"nfet": "p+ tap ring", "pfet": "n+ tap ring"}
ARTICLES = {"nfet": "a", "pfet": "an"}


class Refusal(Exception):
    pass


def plural(count, word):
    return "%d %s%s" % (count, word, "" if count == 1 else "s")


def um(value, dbu):
    return "%.3f" % (value * dbu)


def where(box, dbu):
    centre = box.center()
    return "(%s, %s) um" % (um(centre.x, dbu), um(centre.y, dbu))


# layout

def read_layout(path, top_name):
    if not os.path.isfile(path):
        raise Refusal("GDS %s is missing" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        reason = re.sub(r"\s+in Layout\.read$", "", reason)
        raise Refusal("GDS %s cannot be read (%s)" % (path, reason))
    if layout.cells() == 0:
        raise Refusal("GDS %s holds no cell" % path)

    top = layout.cell(top_name)
    if top is None:
        raise Refusal("no cell %s in %s" % (top_name, path))

    # A cell that is referenced but not defined reads as an empty ghost cell,
    # so its devices would silently go missing.
    for index in top.called_cells():
        cell = layout.cell(index)
        if cell.is_ghost_cell():
            raise Refusal("cell %s is referenced but not defined in %s" % (cell.name, path))

    top.flatten(-1, True)
    return layout, top


def extract(layout, top):
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, (number, datatype) in LAYERS.items():
        layers[name] = extraction.make_layer(layout.layer(number, datatype), name)

    # derived layers
    nwell = layers["nwell"]
    ndiff = layers["diff"] - nwell
    pdiff = layers["diff"] & nwell
    derived = {
        "ngate": ndiff & layers["poly"],
        "pgate": pdiff & layers["poly"],
        "nsd": ndiff - layers["poly"],
        "psd": pdiff - layers["poly"],
        "ptap": layers["tap"] - nwell,
        "ntap": layers["tap"] & nwell,
        "via3_top": layers["via3"] & layers["capm"],
        "via3_bottom": layers["via3"] - layers["capm"],
    }
    for name, region in derived.items():
        extraction.register(region, name)
        layers[name] = region

    # devices
    extraction.extract_devices(db.DeviceExtractorMOS3Transistor("NFET"),
        {"SD": layers["nsd"], "G": layers["ngate"], "P": layers["poly"]})
    extraction.extract_devices(db.DeviceExtractorMOS3Transistor("PFET"),
        {"SD": layers["psd"], "G": layers["pgate"], "P": layers["poly"]})
    # the capacitance per um2 only sets a device parameter that is not used
    extraction.extract_devices(db.DeviceExtractorCapacitor("MIM", 2e-15),
        {"P1": layers["met3"], "P2": layers["capm"]})

    # connectivity
    stack = [
        ("poly", "licon"), ("nsd", "licon"), ("psd", "licon"),
        ("ptap", "licon"), ("ntap", "licon"), ("licon", "li"),
        ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
        ("met2", "via2"), ("via2", "met3"), ("met3", "via3_bottom"),
        ("via3_bottom", "met4"), ("capm", "via3_top"), ("via3_top", "met4"),
    ]
    for name in {name for pair in stack for name in pair}:
        extraction.connect(layers[name])
    for lower, upper in stack:
        extraction.connect(layers[lower], layers[upper])
    extraction.extract_netlist()

    errors = [entry.message for entry in extraction.each_log_entry()
        if entry.severity == db.Severity.Error]
    if errors:
        raise Refusal("the device extraction failed (%s)" % errors[0])
    return extraction


# The extractor adds terminal shapes to its own layers, so the rings and the
# plates are judged on flat copies taken from the layout.
def flat_layers(layout, top):
    layers = {}
    for name in ("nwell", "diff", "tap", "poly", "met1", "capm"):
        layers[name] = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))
    nwell = layers["nwell"]
    layers["ngate"] = (layers["diff"] - nwell) & layers["poly"]
    layers["pgate"] = (layers["diff"] & nwell) & layers["poly"]
    layers["ptap"] = layers["tap"] - nwell
    layers["ntap"] = layers["tap"] & nwell
    return layers


def count_devices(extraction, top):
    circuit = extraction.netlist().circuit_by_name(top.name)
    counts = {"NFET": [0, 0], "PFET": [0, 0], "MIM": [0, 0]}
    if circuit is None:
        return counts
    for device in circuit.each_device():
        kind = device.device_class().name
        nets = [device.net_for_terminal(terminal.id())
            for terminal in device.device_class().terminal_definitions()]
        ids = {net.cluster_id if net is not None else None for net in nets}
        shorted = len(ids) == 1 and None not in ids
        counts[kind][1 if shorted else 0] += 1
    return counts


# rings

def merged(region):
    return region.merged(True, 0)


def holes_of(region):
    holes = []
    for polygon in merged(region).each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            holes.append(hole)
    return holes


def inside_any(gate, polygons):
    box = gate.bbox()
    for polygon in polygons:
        if not polygon.bbox().contains(box.p1) or not polygon.bbox().contains(box.p2):
            continue
        if (db.Region(gate) - db.Region(polygon)).is_empty():
            return True
    return False


def near_any(gate, polygons):
    box = gate.bbox()
    return any(polygon.bbox().contains(box.p1) and polygon.bbox().contains(box.p2)
        for polygon in polygons)


class Rings:
    def __init__(self, layers):
        self.taps = {}
        self.tap_holes = {}
        self.strap_holes = {}
        for kind, tap in (("nfet", layers["ptap"]), ("pfet", layers["ntap"])):
            self.taps[kind] = list(merged(tap).each())
            self.tap_holes[kind] = holes_of(tap)
            self.strap_holes[kind] = holes_of(layers["met1"] & tap)

    def judge(self, kind, gate, dbu):
        other = "pfet" if kind == "nfet" else "nfet"
        place = "%s at %s" % (kind, where(gate.bbox(), dbu))
        ring = RING_NAMES[kind]
        if inside_any(gate, self.strap_holes[kind]):
            return None
        if inside_any(gate, self.tap_holes[kind]):
            return "%s: the metal1 strap of its %s is open" % (place, ring)
        if near_any(gate, self.taps[kind]):
            return "%s: its %s is open" % (place, ring)
        if inside_any(gate, self.tap_holes[other]) or near_any(gate, self.taps[other]):
            return "%s: it lies in %s %s, a ring of the wrong type" % (place, ARTICLES[other], RING_NAMES[other])
        return "%s: it lies outside any tap ring" % place


def check_rings(layout, layers):
    rings = Rings(layers)
    problems = []
    gates = 0
    for kind, layer in (("nfet", "ngate"), ("pfet", "pgate")):
        for gate in merged(layers[layer]).each():
            gates += 1
            problem = rings.judge(kind, gate, layout.dbu)
            if problem is not None:
                problems.append((gate.bbox().center().x, gate.bbox().center().y, problem))
    return gates, [problem for _, _, problem in sorted(problems)]


# schematic

class Scope:
    def __init__(self, parent=None):
        self.parent = parent
        self.entries = {}
        self.values = {}
        self.busy = set()

    def define(self, name, expression, where_defined):
        if name in self.entries:
            raise Refusal("%s: parameter %s is defined twice" % (where_defined, name))
        self.entries[name] = (expression, where_defined)

    def lookup(self, name, asked):
        if name in self.values:
            return self.values[name]
        if name in self.entries:
            if name in self.busy:
                raise Refusal("%s: parameter %s refers to itself" % (asked, name))
            expression, defined = self.entries[name]
            self.busy.add(name)
            value = evaluate(expression, self, defined)
            self.busy.discard(name)
            self.values[name] = value
            return value
        if self.parent is not None:
            return self.parent.lookup(name, asked)
        raise Refusal("%s: parameter %s is not defined" % (asked, name))


OPERATORS = {
    ast.Add: lambda a, b: a + b,
    ast.Sub: lambda a, b: a - b,
    ast.Mult: lambda a, b: a * b,
    ast.Div: lambda a, b: a / b,
}


def evaluate(text, scope, asked):
    expression = text.strip()
    if len(expression) >= 2 and (expression[0], expression[-1]) in (("{", "}"), ("'", "'")):
        expression = expression[1:-1].strip()
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise Refusal("%s: cannot read the expression %s" % (asked, text))

    def value(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return node.value
        if isinstance(node, ast.Name):
            return scope.lookup(node.id, asked)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            operand = value(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            left, right = value(node.left), value(node.right)
            try:
                return OPERATORS[type(node.op)](left, right)
            except ZeroDivisionError:
                raise Refusal("%s: division by zero in %s" % (asked, text))
        raise Refusal("%s: cannot read the expression %s" % (asked, text))

    return value(tree.body)


def tokens_of(text, asked):
    text = re.sub(r"\s*=\s*", "=", text)
    tokens = []
    current = ""
    closing = []
    for character in text:
        if closing:
            current += character
            if character == closing[-1]:
                closing.pop()
            elif character == "{" and closing[-1] == "}":
                closing.append("}")
            continue
        if character.isspace():
            if current:
                tokens.append(current)
            current = ""
            continue
        current += character
        if character == "{":
            closing.append("}")
        elif character == "'":
            closing.append("'")
    if closing:
        raise Refusal("%s: %s is missing at the end of the line" % (asked, closing[-1]))
    if current:
        tokens.append(current)
    return tokens


def split_parameters(tokens, asked):
    words = []
    parameters = {}
    for token in tokens:
        if token == "params:":
            continue
        if "=" in token:
            name, _, expression = token.partition("=")
            if not name or not expression:
                raise Refusal("%s: cannot read %s" % (asked, token))
            if name in parameters:
                raise Refusal("%s: %s is given twice" % (asked, name))
            parameters[name] = expression
        elif parameters:
            raise Refusal("%s: %s follows the parameters" % (asked, token))
        else:
            words.append(token)
    return words, parameters


def logical_lines(path):
    try:
        with open(path, "rb") as stream:
            raw = stream.read()
    except OSError as error:
        raise Refusal("schematic %s cannot be read (%s)" % (path, error.strerror))
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError:
        raise Refusal("schematic %s cannot be read (not text)" % path)
    if "\0" in text:
        raise Refusal("schematic %s cannot be read (not text)" % path)

    # the first line of a SPICE file is its title
    lines = []
    for number, line in enumerate(text.splitlines()[1:], start=2):
        line = re.sub(r"(^|\s)[$;].*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise Refusal("%s line %d: continuation without a line to continue" % (path, number))
            lines[-1][1] += " " + line[1:]
            continue
        lines.append([number, line])
    return [("%s line %d" % (path, number), line.lower()) for number, line in lines]


class Schematic:
    def __init__(self, paths):
        self.globals = Scope()
        self.subcircuits = {}
        self.global_nets = {"0"}
        for path in paths:
            if not os.path.isfile(path):
                raise Refusal("schematic %s is missing" % path)
            self.read(path)

    def read(self, path):
        current = None
        for asked, line in logical_lines(path):
            tokens = tokens_of(line, asked)
            head = tokens[0]
            if head == ".subckt":
                if current is not None:
                    raise Refusal("%s: .subckt inside .subckt %s" % (asked, current["name"]))
                words, defaults = split_parameters(tokens[1:], asked)
                if not words:
                    raise Refusal("%s: .subckt without a name" % asked)
                name = words[0]
                if name in self.subcircuits:
                    raise Refusal("%s: subcircuit %s is defined twice" % (asked, name))
                current = {"name": name, "ports": words[1:], "defaults": defaults, "body": [],
                    "where": asked}
                self.subcircuits[name] = current
            elif head == ".ends":
                if current is None:
                    raise Refusal("%s: .ends without .subckt" % asked)
                if len(tokens) > 1 and tokens[1] != current["name"]:
                    raise Refusal("%s: .ends %s closes .subckt %s" % (asked, tokens[1], current["name"]))
                current = None
            elif head == ".param":
                words, parameters = split_parameters(tokens[1:], asked)
                if words or not parameters:
                    raise Refusal("%s: cannot read the .param line" % asked)
                for name, expression in parameters.items():
                    if current is None:
                        self.globals.define(name, expression, asked)
                    else:
                        current["body"].append(("param", name, expression, asked))
            elif head == ".end":
                break
            elif head == ".global":
                self.global_nets.update(tokens[1:])
            elif head.startswith("."):
                raise Refusal("%s: %s is not read by the ring check" % (asked, head))
            elif current is None:
                continue
            elif head[0] in "xm":
                words, parameters = split_parameters(tokens, asked)
                if head[0] == "m":
                    if len(words) != 6:
                        raise Refusal("%s: cannot read the transistor line" % asked)
                    model = words[5]
                    nets = words[1:5]
                else:
                    if len(words) < 2:
                        raise Refusal("%s: cannot read the instance line" % asked)
                    model = words[-1]
                    nets = words[1:-1]
                current["body"].append(("instance", words[0], model, nets, parameters, asked))
            else:
                raise Refusal("%s: element %s is not read by the ring check" % (asked, head))
        if current is not None:
            raise Refusal("%s: .subckt %s has no .ends" % (current["where"], current["name"]))

    def whole_number(self, parameters, name, scope, asked):
        if name not in parameters:
            return 1
        value = evaluate(parameters[name], scope, asked)
        if value <= 0 or abs(value - round(value)) > 1e-9:
            raise Refusal("%s: %s=%s is not a positive whole number" % (asked, name, parameters[name]))
        return int(round(value))

    # Nets are followed through the ports, so that a finger whose gate,
    # source and drain meet only at a level above is still seen as shorted.
    def count(self, name, overrides=None, nets=None, path=(), parents=()):
        if name in parents:
            raise Refusal("subcircuit %s instantiates itself" % name)
        subcircuit = self.subcircuits[name]
        scope = Scope(self.globals)
        for parameter, expression in subcircuit["defaults"].items():
            scope.define(parameter, expression, subcircuit["where"])
        for parameter, value in (overrides or {}).items():
            if parameter not in subcircuit["defaults"]:
                raise Refusal("subcircuit %s has no parameter %s" % (name, parameter))
            scope.values[parameter] = value
        for statement in subcircuit["body"]:
            if statement[0] == "param":
                _, parameter, expression, asked = statement
                if parameter in subcircuit["defaults"]:
                    raise Refusal("%s: parameter %s is defined twice" % (asked, parameter))
                scope.define(parameter, expression, asked)

        ports = dict(zip(subcircuit["ports"], nets)) if nets is not None else {}

        def net(local):
            if local in self.global_nets:
                return local
            if local in ports:
                return ports[local]
            return "/".join(path) + ":" + local

        transistors = 0
        capacitors = 0
        for statement in subcircuit["body"]:
            if statement[0] != "instance":
                continue
            _, instance, model, terminals, parameters, asked = statement
            joined = [net(terminal) for terminal in terminals]
            if model in TRANSISTORS:
                if len(joined) != 4:
                    raise Refusal("%s: %s needs four nets" % (asked, model))
                if len(set(joined[:3])) > 1:
                    transistors += self.whole_number(parameters, "m", scope, asked) * \
                        self.whole_number(parameters, "nf", scope, asked)
            elif model in CAPACITORS:
                if len(joined) != 2:
                    raise Refusal("%s: %s needs two nets" % (asked, model))
                if joined[0] != joined[1]:
                    capacitors += self.whole_number(parameters, "m", scope, asked)
            elif model in self.subcircuits and instance[0] == "x":
                if "m" in parameters:
                    raise Refusal("%s: m= on subcircuit %s, repeat the instance instead" % (asked, model))
                if len(joined) != len(self.subcircuits[model]["ports"]):
                    raise Refusal("%s: %d nets for the %d ports of %s" % (asked, len(joined),
                        len(self.subcircuits[model]["ports"]), model))
                values = {parameter: evaluate(expression, scope, asked)
                    for parameter, expression in parameters.items()}
                inner = self.count(model, values, joined, path + (instance,), parents + (name,))
                transistors += inner[0]
                capacitors += inner[1]
            else:
                raise Refusal("%s: %s is neither a counted kit device nor a subcircuit of the schematic" % (asked, model))
        return transistors, capacitors


# report

def check(arguments):
    cell = arguments.top

    try:
        layout, top = read_layout(arguments.gds, cell)
        extraction = extract(layout, top)
        layers = flat_layers(layout, top)
        schematic = Schematic(arguments.schematic)
        if cell.lower() not in schematic.subcircuits:
            raise Refusal("no subcircuit %s in %s" % (cell, " ".join(arguments.schematic)))
        wanted_transistors, wanted_units = schematic.count(cell.lower())
    except Refusal as refusal:
        print("%s: %s" % (cell, refusal))
        return 1

    gates, problems = check_rings(layout, layers)
    counts = count_devices(extraction, top)
    transistors = counts["NFET"][0] + counts["PFET"][0]
    dummies = counts["NFET"][1] + counts["PFET"][1]
    units = counts["MIM"][0]
    if gates != transistors + dummies:
        problems.append("%s on diffusion but %s extracted, so a gate lacks a source or a drain"
            % (plural(gates, "gate"), plural(transistors + dummies, "transistor")))
    plates = merged(layers["capm"]).count()
    if plates != units + counts["MIM"][1]:
        problems.append("%s but %s extracted, so a capm lacks its metal3 plate"
            % (plural(plates, "capm polygon"), plural(units + counts["MIM"][1], "MiM unit")))

    if transistors == 0 and units == 0:
        problems.append("no transistor and no MiM unit in the layout")
    if (transistors, units) != (wanted_transistors, wanted_units):
        problems.append("the layout has %s and %s, the schematic %d and %d"
            % (plural(transistors, "transistor"), plural(units, "MiM unit"), wanted_transistors, wanted_units))

    for problem in problems:
        print("%s: %s" % (cell, problem))
    summary = "%s: %s in rings, %s, schematic %d and %d" % (cell, plural(transistors, "transistor"),
        plural(units, "MiM unit"), wanted_transistors, wanted_units)
    if dummies:
        summary += " (%d shorted %s not counted)" % (dummies, "dummy" if dummies == 1 else "dummies")
    if problems:
        print("%s: ring check failed with %s" % (cell, plural(len(problems), "problem")))
        return 1
    print(summary)
    return 0


def main():
    parser = argparse.ArgumentParser(description="guard-ring and device-count check of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", required=True)
    parser.add_argument("--schematic", action="append", required=True)
    arguments = parser.parse_args()

    # an unforeseen error still ends in one line that names the cell
    try:
        return check(arguments)
    except Exception as error:
        print("%s: the check stopped on an internal error (%s: %s)"
            % (arguments.top, type(error).__name__, str(error).splitlines()[0] if str(error) else ""))
        return 2


if __name__ == "__main__":
    sys.exit(main())
