#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gate_low.py  writes gate_low.toml from the kit netlists
# ---------------------------------------------------------------------------
"""Write the table of PMOS gate-low states, or compare it with the file."""

import argparse
import os
import sys

FLAVOURS = {"R": "rvt", "L": "lvt", "SL": "slvt"}

# logic function of every output, by cell
FUNCTIONS = {
    "INVx8": {"Y": lambda v: not v["A"]},
    "INVx1": {"Y": lambda v: not v["A"]},
    "NAND4xp25": {"Y": lambda v: not (v["A"] and v["B"] and v["C"] and v["D"])},
    "AOI211xp5": {"Y": lambda v: not ((v["A1"] and v["A2"]) or v["B"] or v["C"])},
    "MAJIxp5": {"Y": lambda v: (v["A"] + v["B"] + v["C"]) < 2},
    "XOR2xp5": {"Y": lambda v: v["A"] != v["B"]},
    "NAND2xp5": {"Y": lambda v: not (v["A"] and v["B"])},
    "NOR2xp33": {"Y": lambda v: not (v["A"] or v["B"])},
    "FAx1": {
        "CON": lambda v: (v["A"] + v["B"] + v["CI"]) < 2,
        "SN": lambda v: (v["A"] + v["B"] + v["CI"]) % 2 == 0,
    },
}

# cells of the table in order, by flavour
TABLE = [
    ("R", ["INVx8", "NAND4xp25", "MAJIxp5", "AOI211xp5", "XOR2xp5", "NAND2xp5", "NOR2xp33", "INVx1"]),
    ("L", ["INVx8", "NAND4xp25", "MAJIxp5", "AOI211xp5", "XOR2xp5", "NAND2xp5", "NOR2xp33", "INVx1"]),
    ("SL", ["INVx8", "NAND4xp25", "MAJIxp5", "AOI211xp5", "XOR2xp5", "NAND2xp5", "NOR2xp33", "INVx1"]),
    ("R", ["FAx1"]),
]

RULE = "# " + "-" * 75


class KitError(Exception):
    pass


# ---------------------------------------------------------------------------
# kit netlist
# ---------------------------------------------------------------------------

def logical_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.rstrip("\r\n")
            cut = text.find(" $")
            if text.startswith("$"):
                cut = 0
            if cut >= 0:
                text = text[:cut]
            text = text.strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+"):
                lines[-1] += " " + text[1:].strip()
            else:
                lines.append(text)
    return lines


def subcircuits(path):
    blocks, name = {}, None
    for line in logical_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            name = words[1]
            blocks[name] = {"ports": words[2:], "lines": []}
        elif head == ".ends":
            name = None
        elif name is not None:
            blocks[name]["lines"].append(words)
    return blocks


# ---------------------------------------------------------------------------
# nets through the PM_ resistor subcircuits
# ---------------------------------------------------------------------------

class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def read_cell(blocks, cell):
    if cell not in blocks:
        raise KitError(cell + ": no subcircuit")
    top = blocks[cell]
    ports = top["ports"]
    devices, instances, resistors = [], [], []
    for words in top["lines"]:
        kind = words[0][0].lower()
        if kind == "m":
            model = words[5].lower()
            if not (model.startswith("nmos") or model.startswith("pmos")):
                raise KitError(cell + " " + words[0] + ": model " + model)
            devices.append({"name": words[0], "d": words[1], "g": words[2], "s": words[3], "model": model})
        elif kind == "x":
            instances.append(words)
        elif kind == "r":
            resistors.append(words[1:3])
        elif kind != "c":
            raise KitError(cell + ": unexpected element " + words[0])

    # a PM_<cell>%<net> instance joins its nodes through the subcircuit's resistors
    nets = Nets()
    names = {}
    for first, second in resistors:
        nets.join(first, second)
    for words in instances:
        inner = words[-1]
        outer = words[1:-1]
        if not inner.startswith("PM_" + cell + "%"):
            raise KitError(cell + ": instance of " + inner)
        block = blocks[inner]
        if len(block["ports"]) != len(outer):
            raise KitError(cell + ": " + inner + " takes " + str(len(block["ports"])) + " nodes")
        local = {port: node for port, node in zip(block["ports"], outer)}
        for line in block["lines"]:
            kind = line[0][0].lower()
            if kind == "r":
                first, second = (local.get(node, inner + "/" + node) for node in line[1:3])
                if "vss" in (line[1].lower(), line[2].lower()):
                    raise KitError(cell + ": " + inner + " " + line[0] + " reaches vss")
                nets.join(first, second)
            elif kind != "c":
                raise KitError(cell + ": " + inner + " holds " + line[0])
        for node in outer[1:]:
            names.setdefault(nets.find(node), set()).add(inner)
    for port in ports:
        nets.find(port)
    return ports, devices, nets, names


def net_label(cell, net, ports, nets, names):
    for port in ports:
        if nets.find(port) == net:
            return port
    found = names.get(net, set())
    if len(found) != 1:
        raise KitError(cell + ": a gate net in " + str(len(found)) + " PM_ subcircuits")
    return "net " + next(iter(found))


# ---------------------------------------------------------------------------
# switch-level evaluation
# ---------------------------------------------------------------------------

def evaluate(devices, nets, supply, ground, levels):
    """Ternary: 1 or 0 where a path of conducting devices reaches one rail and
    no path that might conduct reaches the other, X otherwise; nets that
    drive gates are iterated until nothing changes."""
    value = dict(levels)
    value[supply], value[ground] = 1, 0
    every = {nets.find(node) for device in devices for node in (device["d"], device["g"], device["s"])}
    for net in every:
        value.setdefault(net, None)

    def conducts(device):
        gate = value[nets.find(device["g"])]
        if gate is None:
            return None
        return gate == (1 if device["model"].startswith("nmos") else 0)

    def reaches(start, rail, surely):
        seen, todo = {start}, [start]
        while todo:
            net = todo.pop()
            if net == rail:
                return True
            if net in (supply, ground):
                continue
            for device in devices:
                state = conducts(device)
                if state is False or (surely and state is None):
                    continue
                ends = (nets.find(device["d"]), nets.find(device["s"]))
                if net in ends:
                    other = ends[1] if ends[0] == net else ends[0]
                    if other not in seen:
                        seen.add(other)
                        todo.append(other)
        return False

    for _ in range(len(every) + 2):
        changed = False
        for net in every:
            if net in levels or net in (supply, ground):
                continue
            high = reaches(net, supply, True) and not reaches(net, ground, False)
            low = reaches(net, ground, True) and not reaches(net, supply, False)
            level = 1 if high else 0 if low else None
            if level != value[net]:
                value[net], changed = level, True
        if not changed:
            return value
    raise KitError("the evaluation does not settle")


# ---------------------------------------------------------------------------
# table rows
# ---------------------------------------------------------------------------

def listing(pins):
    return pins[0] if len(pins) == 1 else ", ".join(pins[:-1]) + " and " + pins[-1]


def function_name(inputs, high):
    """A name for the function that is 1 on the vectors in high, over the
    inputs it depends on, or None."""
    vectors = range(1 << len(inputs))
    support = [k for k in range(len(inputs)) if any((v in high) != ((v ^ (1 << k)) in high) for v in vectors)]
    pins = [inputs[k] for k in support]
    ones = lambda v: sum((v >> k) & 1 for k in support)
    named = [
        ("inverse of", lambda n: n == 1, lambda v: ones(v) == 0),
        ("NOR of", lambda n: n >= 2, lambda v: ones(v) == 0),
        ("NAND of", lambda n: n >= 2, lambda v: ones(v) < len(pins)),
        ("AND of", lambda n: n >= 2, lambda v: ones(v) == len(pins)),
        ("OR of", lambda n: n >= 2, lambda v: ones(v) > 0),
        ("inverse majority of", lambda n: n == 3, lambda v: ones(v) < 2),
        ("majority of", lambda n: n == 3, lambda v: ones(v) >= 2),
    ]
    for name, arity, rule in named:
        if arity(len(pins)) and all((v in high) == rule(v) for v in vectors):
            return name + " " + listing(pins)
    return None


def state_text(inputs, vector):
    return " ".join(pin + "=" + str((vector >> k) & 1) for k, pin in enumerate(inputs))


def cell_rows(blocks, flavour, base):
    cell = base + "_ASAP7_75t_" + flavour
    ports, devices, nets, names = read_cell(blocks, cell)
    supply, ground = nets.find("VDD"), nets.find("VSS")
    touched_channel = {nets.find(d[end]) for d in devices for end in ("d", "s")}
    inputs = sorted(p for p in ports if p not in ("VDD", "VSS") and nets.find(p) not in touched_channel)
    outputs = [p for p in ports if p not in ("VDD", "VSS") and p not in inputs]
    if set(outputs) != set(FUNCTIONS[base]):
        raise KitError(cell + ": outputs " + " ".join(outputs))
    for device in devices:
        if not device["model"].endswith(FLAVOURS[flavour]):
            raise KitError(cell + " " + device["name"] + ": model " + device["model"])

    pmos = [d for d in devices if d["model"].startswith("pmos")]
    low = {d["name"]: [] for d in pmos}
    high = {d["name"]: set() for d in pmos}
    for vector in range(1 << len(inputs)):
        levels = {nets.find(pin): (vector >> k) & 1 for k, pin in enumerate(inputs)}
        value = evaluate(devices, nets, supply, ground, levels)
        given = {pin: (vector >> k) & 1 for k, pin in enumerate(inputs)}
        for output in outputs:
            if value[nets.find(output)] != int(FUNCTIONS[base][output](given)):
                raise KitError(cell + " " + output + " at " + state_text(inputs, vector) + ": " + str(value[nets.find(output)]))
        for device in pmos:
            gate = value[nets.find(device["g"])]
            if gate is None:
                raise KitError(cell + " " + device["name"] + ": gate X at " + state_text(inputs, vector))
            if gate == 0:
                low[device["name"]].append(vector)
            else:
                high[device["name"]].add(vector)

    rows = []
    for device in pmos:
        label = net_label(cell, nets.find(device["g"]), ports, nets, names)
        if label not in inputs:
            function = function_name(inputs, high[device["name"]])
            where = ("output " + label) if label in outputs else label
            label = (function + " (" + where + ")") if function else where
        rows.append({"device": device["name"], "gate": label, "low": low[device["name"]]})
    return cell, inputs, rows


def write_table(netlists):
    blocks = {flavour: subcircuits(path) for flavour, path in netlists.items()}
    out = []
    cells = {}
    for flavour, bases in TABLE:
        for base in bases:
            cell, inputs, rows = cell_rows(blocks[flavour], flavour, base)
            cells[cell] = (inputs, rows)
            out += ["", RULE, "# " + cell, RULE, "", "[" + cell + "]",
                    "inputs = [" + ", ".join('"' + pin + '"' for pin in inputs) + "]"]
            for row in rows:
                states = ['"' + state_text(inputs, v) + '"' for v in row["low"]]
                out += ["", "[[" + cell + ".pmos]]", 'device = "' + row["device"] + '"', 'gate   = "' + row["gate"] + '"']
                if len(states) <= 2:
                    out.append("low    = [" + ", ".join(states) + "]")
                else:
                    out += ["low    = ["] + ["    " + s + "," for s in states] + ["]"]

    differing = flavour_differences(cells)
    if differing:
        sentence = "PMOS gates differ from R's (device names, gate nets or states) in " + listing(differing) + "."
    else:
        sentence = ("No PMOS gate in L or SL differs from R: every cell has the same device names, gate nets and gate-low "
                    "states in all three flavours.")
    head = [line.replace("{flavours}", "") if "{flavours}" in line else line for line in HEAD]
    at = HEAD.index("# {flavours}")
    head[at:at + 1] = wrapped(sentence)
    title = [RULE, "# gate_low.toml  PMOS gate-low states read off the kit netlists", RULE]
    return "\n".join(title + head + out) + "\n", cells, differing


def wrapped(sentence, width=77):
    lines, line = [], "#"
    for word in sentence.split():
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "#"
        line += " " + word
    return lines + [line]


# ---------------------------------------------------------------------------
# L and SL against R
# ---------------------------------------------------------------------------

def flavour_differences(cells):
    found = []
    for flavour in ("L", "SL"):
        for base in TABLE[0][1]:
            inputs_r, rows_r = cells[base + "_ASAP7_75t_R"]
            inputs, rows = cells[base + "_ASAP7_75t_" + flavour]
            strip = lambda rows, f: [(r["device"], r["gate"].replace("_75t_" + f + "%", "_75t_%"), r["low"]) for r in rows]
            if inputs != inputs_r or strip(rows, flavour) != strip(rows_r, "R"):
                found.append(base + "_ASAP7_75t_" + flavour)
    return found


HEAD = """\
# Generated by tests/cases/gate_low.py from the kit netlists
# $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{R,L,SL}.sp; regenerate rather than
# edit. Cells INVx8, NAND4xp25, MAJIxp5, AOI211xp5, XOR2xp5, NAND2xp5,
# NOR2xp33 and INVx1 in R, L and SL, and FAx1 in R (FAx1_ASAP7_75t_R).
#
# Each PMOS gate node is followed through the cell's PM_<cell>%<net>
# resistor subcircuits to its input pin, output pin or internal net. The
# states come from the script's own ternary switch-level evaluation of the
# same netlist (nets joined through those resistors, every net that drives
# a gate iterated until it settles), which shares no code with discovery;
# every output is checked against the cell's logic function at every input
# state. The R rows of the earlier table, 26 of them, came out unchanged,
# and Duty.DiscoveryAgreesWithTheGateLowTable holds discovery's gate-low
# states to every row.
#
# {flavours}
#
# Device names are the instance names as the kit writes them (M0, M1, ...).
# States list every input pin in `inputs` order and run in increasing
# binary order with the first input as the least significant bit.""".split("\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", metavar="TABLE", help="fail unless TABLE holds exactly what would be written")
    args = parser.parse_args()

    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("gate_low.py: PDK_ROOT is not set")
    netlists = {f: os.path.join(root, "asap7", "netlist", "asap7sc7p5t_28_" + f + ".sp") for f in FLAVOURS}
    try:
        text, cells, differing = write_table(netlists)
    except (KitError, OSError) as error:
        sys.exit("gate_low.py: " + str(error))

    if args.check:
        with open(args.check) as handle:
            if handle.read() != text:
                sys.exit("gate_low.py: " + args.check + " differs from the netlists")
        rows = sum(len(rows) for inputs, rows in cells.values())
        print(args.check + ": " + str(len(cells)) + " cells, " + str(rows) + " rows, as the netlists give; L and SL "
              + ("differ from R in " + listing(differing) if differing else "equal to R"))
        return
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
