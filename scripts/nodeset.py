"""Nodesets of one solved condition, for the other analyses of the same run.

ngspice solves every ac, noise and tran operating point from scratch, and a cold solve of the
whole macro costs about 2000 Newton iterations. After the first solve of a condition the deck
writes the node voltages (wrnodev, or a DC sweep written as an ASCII raw file), and this script
writes a copy of the run's circuit with those voltages as .nodeset lines, which the deck then
sources. A nodeset that misses a node does not help, so every node that ngspice writes is kept,
the nodes inside the kit's subcircuits included (an HBT's thermal node, a resistor's inner node).
With the circuit nodes alone the slow corner at 85 C still fell back to gmin stepping. Only the
nodes inside a compiled device, named with #, are left to the device.

    python3 nodeset.py ic RUN_SP IC_FILE STAGE_SP [--off]
    python3 nodeset.py raw RUN_SP RAW_FILE STAGE_PREFIX [--off]
    python3 nodeset.py state RUN_SP IC_FILE STAGE_SP [--off]

The raw form writes STAGE_PREFIX_K for every point K of the sweep (no extension, because
ngspice would read a dot after $K as part of the variable's name). --off adds a control block
that starts the parked sensor HBTs off, for runs with cal low.

The state form is for a transient that goes on from the last point of an earlier one (wrnodev
after tran). It writes the same nodes as .ic lines, so the next transient's operating point is
solved with every node held where the earlier run ended, and only the nodes inside compiled
devices are solved afresh.
"""

import os
import re
import sys

# PARKED DEVICES
# With cal low the detector and comparator carry no current, and an npn13G2 of fewer than four
# emitters at zero current cannot leave the simulator's junction start in plain Newton.
PARKED_CELLS = ("detector", "comparator")
PARKED_MAX_NX = 3
KIT_HBT = "npn13g2"
SWEEPS = ("v-sweep", "i-sweep", "temp-sweep", "res-sweep")


class NodesetError(Exception):
    pass


# NETLIST

def logical_lines(path, seen=None):
    """The lines of a netlist with continuations joined and its .include files read in place."""
    seen = seen if seen is not None else set()
    real = os.path.realpath(path)
    if real in seen:
        return []
    seen.add(real)
    try:
        raw = open(path, errors="replace").read().splitlines()
    except OSError as error:
        raise NodesetError(f"cannot read {path}: {error}") from error
    joined = []
    for line in raw:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    lines = []
    for line in joined:
        words = line.split()
        if words and words[0].lower() == ".include":
            target = words[1].strip("'\"")
            if not os.path.isabs(target):
                target = os.path.join(os.path.dirname(path), target)
            if os.path.isfile(target) and not target.endswith(".lib"):
                lines.extend(logical_lines(target, seen))
                continue
        lines.append(line)
    return lines


def hierarchy(lines):
    """Own subcircuits, each with its instances of own subcircuits and its kit HBTs, and the top's instances."""
    cells = {}
    top = []
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = []
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            plain = [word.lower() for word in words[1:] if "=" not in word]
            params = {key.lower(): value for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
            if not plain:
                raise NodesetError(f"instance without a model: {line}")
            entry = (keyword, plain[-1], params)
            (cells[current] if current else top).append(entry)
    return cells, top


def own_paths(cells, top):
    """Every instance path of an own subcircuit, with the subcircuit it holds."""
    paths = {}
    pending = [(name, model) for name, model, _ in top if model in cells]
    while pending:
        path, model = pending.pop()
        paths[path] = model
        pending.extend((f"{path}.{name}", child) for name, child, _ in cells[model] if child in cells)
    return paths


def parked_hbts(cells, paths):
    """The inner device of every kit HBT of few emitters in a parked cell."""
    found = []
    for path, model in sorted(paths.items()):
        if model not in PARKED_CELLS:
            continue
        for name, child, params in cells[model]:
            if child != KIT_HBT:
                continue
            try:
                emitters = int(float(params.get("nx", "1")))
            except ValueError as error:
                raise NodesetError(f"unreadable Nx on {path}.{name}") from error
            if emitters <= PARKED_MAX_NX:
                found.append(f"q.{path}.{name}.q{KIT_HBT}")
    return found


def kept_node(node):
    """Any node of the netlist, but not one inside a compiled device nor a sweep variable."""
    return "#" not in node and "(" not in node and node not in SWEEPS and node not in ("0", "gnd")


# SOLUTIONS

def read_ic(path):
    """Node voltages from wrnodev's .ic lines."""
    values = {}
    pattern = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", re.I)
    try:
        text = open(path).read().splitlines()
    except OSError as error:
        raise NodesetError(f"cannot read {path}: {error}") from error
    for line in text:
        if not line.strip() or line.startswith("*"):
            continue
        match = pattern.match(line)
        if not match:
            raise NodesetError(f"unparsed line in {path}: {line}")
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError as error:
            raise NodesetError(f"unparsed value in {path}: {line}") from error
    if not values:
        raise NodesetError(f"{path} holds no node voltage")
    return values


def read_raw(path):
    """Node voltages at every point of an ASCII raw file (write after a DC sweep)."""
    try:
        text = open(path, errors="replace").read().splitlines()
    except OSError as error:
        raise NodesetError(f"cannot read {path}: {error}") from error
    names, points, count, row = [], [], None, 0
    section = None
    for line in text:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            section = "names"
        elif line.startswith("Values:"):
            section = "values"
        elif section == "names":
            words = line.split()
            if len(words) >= 3:
                names.append(words[1].lower())
        elif section == "values" and line.strip():
            words = line.split()
            if len(words) == 2 and row == 0:
                points.append([])
                words = words[1:]
            points[-1].append(float(words[0]))
            row = (row + 1) % count
    if count is None or len(names) != count or not points or any(len(point) != count for point in points):
        raise NodesetError(f"{path} is not a complete ASCII raw file")
    voltages = []
    for point in points:
        values = {}
        for name, value in zip(names, point):
            match = re.fullmatch(r"v\(([^)]+)\)", name)
            values[match.group(1) if match else name] = value
        voltages.append(values)
    return voltages


# STAGE DECK

def stage_text(run_lines, values, parked, steps=(), card=".nodeset"):
    """The run's circuit without its control block, with nodesets (or, for a state, initial
    conditions) of every node, then a control block that starts the parked HBTs off and runs steps."""
    circuit = []
    skipping = False
    for line in run_lines:
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".control":
            skipping = True
            continue
        if keyword == ".endc":
            skipping = False
            continue
        if skipping or keyword == ".end":
            continue
        circuit.append(line)
    nodes = {node: value for node, value in values.items() if kept_node(node)}
    if not nodes:
        raise NodesetError("no node in the solution")
    # KLU cannot add the matrix entries that a nodeset needs, so the seeded circuit goes back to Sparse
    lines = circuit + [".option sparse"] + [f"{card} v({node})={value:.9g}" for node, value in sorted(nodes.items())]
    if parked or steps:
        lines += [".control"] + [f"alter @{device}[off] = 1" for device in parked] + list(steps) + [".endc"]
    return "\n".join(lines + [".end", ""]), len(nodes)


def main(argv):
    if len(argv) not in (5, 6) or argv[1] not in ("ic", "raw", "state") or (len(argv) == 6 and argv[5] != "--off"):
        print(__doc__.split("\n\n")[-2], file=sys.stderr)
        return 2
    form, run_sp, solution, target = argv[1:5]
    try:
        run_lines = open(run_sp, errors="replace").read().splitlines()
        parked = []
        if len(argv) == 6:
            cells, top = hierarchy(logical_lines(run_sp))
            parked = parked_hbts(cells, own_paths(cells, top))
        if len(argv) == 6 and not parked:
            raise NodesetError("--off found no parked HBT")
        if form in ("ic", "state"):
            card = ".nodeset" if form == "ic" else ".ic"
            text, count = stage_text(run_lines, read_ic(solution), parked, card=card)
            open(target, "w").write(text)
            print(f"nodeset: {count} nodes as {card} into {target}")
        else:
            for index, values in enumerate(read_raw(solution)):
                text, count = stage_text(run_lines, values, parked)
                open(f"{target}_{index}", "w").write(text)
            print(f"nodeset: {count} nodes at each of {index + 1} points into {target}_K")
    except (NodesetError, OSError, ValueError) as error:
        print(f"nodeset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
