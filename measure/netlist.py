# =============================================================================
# netlist.py   Flattened MOS terminals of an ngspice run deck
# =============================================================================

import os
import re

from measure.table import MeasureError

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)


def logical_lines(text, where="netlist"):
    """Lines of a deck with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.split("$", 1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"{where}: continuation before any line")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def _logical_lines(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        return logical_lines(handle.read(), path)


def read_deck(path):
    """Subcircuits and top-level instances of a deck and its local includes.

    Returns (subckts, top): subckts maps a lower-case name to (ports, lines),
    top holds the instance lines outside any subcircuit.  Includes outside the
    deck's folder (the kit's model files) are not read.
    """
    folder = os.path.dirname(os.path.abspath(path))
    subckts, top = {}, []
    pending = [os.path.abspath(path)]
    seen = set()
    while pending:
        current = pending.pop(0)
        if current in seen:
            continue
        seen.add(current)
        inside = None
        for line in _logical_lines(current):
            words = line.split()
            keyword = words[0].lower()
            match = INCLUDE.match(line)
            if match:
                target = os.path.join(os.path.dirname(current), match.group(1).strip("'\""))
                if os.path.dirname(os.path.abspath(target)) == folder:
                    pending.append(os.path.abspath(target))
                continue
            if keyword == ".subckt":
                if inside is not None:
                    raise MeasureError(f"{current}: nested .subckt {words[1]}")
                ports = [w.lower() for w in words[2:] if "=" not in w]
                inside = words[1].lower()
                subckts[inside] = (ports, [])
            elif keyword == ".ends":
                if inside is None:
                    raise MeasureError(f"{current}: .ends without .subckt")
                inside = None
            elif keyword.startswith("x"):
                (subckts[inside][1] if inside is not None else top).append(words)
        if inside is not None:
            raise MeasureError(f"{current}: .subckt {inside} has no .ends")
    return subckts, top


def _instance(words):
    """Split an X line into (name, nodes, model)."""
    names = [w for w in words[1:] if "=" not in w]
    if len(names) < 2:
        raise MeasureError(f"instance {words[0]} has no nodes")
    return words[0].lower(), [n.lower() for n in names[:-1]], names[-1].lower()


def mos_devices(path):
    """Every MOS device under the deck's top level as (path, d, g, s, b).

    Node names follow ngspice: a subcircuit's inner node is the instance path
    joined with dots, a port takes its parent's node, and 0 stays 0.
    """
    subckts, top = read_deck(path)
    devices = []

    def expand(lines, prefix, nodemap, depth):
        if depth > 20:
            raise MeasureError("subcircuit nesting deeper than 20")
        for words in lines:
            name, nodes, model = _instance(words)
            full = [nodemap.get(n, n if n == "0" or not prefix else f"{prefix}.{n}")
                    for n in nodes]
            where = f"{prefix}.{name}" if prefix else name
            if MOS_MODEL.match(model):
                if len(full) != 4:
                    raise MeasureError(f"{where}: MOS device with {len(full)} nodes")
                devices.append((where, *full))
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(full):
                    raise MeasureError(f"{where}: {len(full)} nodes for {len(ports)} ports "
                                       f"of {model}")
                expand(body, where, dict(zip(ports, full)), depth + 1)
            elif not model.startswith("sky130_fd_pr__"):
                raise MeasureError(f"{where}: subcircuit {model} is not defined")

    expand(top, "", {}, 0)
    if not devices:
        raise MeasureError(f"{path}: no MOS device")
    return devices
