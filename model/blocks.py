# =============================================================================
# blocks.py   The core's devices taken from the cells netlist
# =============================================================================

import re
from dataclasses import dataclass, field

from measure.netlist import logical_lines
from model.okabias import ModelError

CORE = "okabias_core"
STRING_ENDS = {"va", "vb", "eb", "tapa", "tapb", "vss"}
AMP_PORTS = {"vdd": "vdd", "vss": "vss", "pdh": "pdh", "pdl": "pdl", "tapb": "inp",
             "tapa": "inn", "vga": "out", "vg": "bias"}
AMP_NET = re.compile(r"^xamp[._]")
SOURCE_DRAINS = ("va", "vb", "iref", "icas")


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: list = field(default_factory=list)

    def line(self, prefix, nodemap):
        """The device as a deck line, its inner nets under prefix."""
        nodes = [nodemap.get(n, f"{prefix}_{n}".replace(".", "_")) for n in self.nodes]
        name = f"X{prefix}_{self.name}".replace(".", "_")
        return " ".join([name, *nodes, self.model, *self.params])


@dataclass
class Core:
    """The parts of the drawn or schematic core that the model's benches use."""

    sources: dict
    unit: list
    array: list
    r1: list
    r2a_upper: list
    r2a_lower: list
    r2b_upper: list
    r2b_lower: list
    amp: list


# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------

def read_subckts(text):
    """{name: (ports, [Device])} of every subcircuit, X lines only."""
    subckts, inside = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise ModelError(f"netlist: .subckt {words[1]} inside {inside}")
            inside = words[1].lower()
            subckts[inside] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            if inside is None:
                raise ModelError("netlist: .ends without .subckt")
            inside = None
        elif keyword.startswith("x") and inside is not None:
            names = [w for w in words[1:] if "=" not in w]
            params = [w for w in words[1:] if "=" in w]
            if len(names) < 2:
                raise ModelError(f"netlist: {words[0]} has no nodes")
            subckts[inside][1].append(Device(words[0].lower(), [n.lower() for n in names[:-1]],
                                             names[-1], params))
    if inside is not None:
        raise ModelError(f"netlist: .subckt {inside} has no .ends")
    return subckts


def flatten(subckts, top):
    """Kit devices of one subcircuit, inner instances expanded as prefix.net."""
    if top not in subckts:
        raise ModelError(f"netlist: no subcircuit {top}")
    devices = []

    def expand(body, prefix, nodemap, depth):
        if depth > 10:
            raise ModelError("netlist: nesting deeper than 10")
        for device in body:
            nodes = [nodemap.get(n, f"{prefix}.{n}" if prefix else n) for n in device.nodes]
            name = f"{prefix}.{device.name}" if prefix else device.name
            inner = device.model.lower()
            if inner in subckts:
                ports, lines = subckts[inner]
                if len(ports) != len(nodes):
                    raise ModelError(f"netlist: {name} has {len(nodes)} nodes for {len(ports)}")
                expand(lines, name, dict(zip(ports, nodes)), depth + 1)
            elif inner.startswith("sky130_fd_pr__"):
                devices.append(Device(name, nodes, device.model, device.params))
            else:
                raise ModelError(f"netlist: {name} uses undefined {device.model}")

    ports = subckts[top][0]
    expand(subckts[top][1], "", {p: p for p in ports}, 0)
    return devices


# -----------------------------------------------------------------------------
# The core's parts
# -----------------------------------------------------------------------------

def _kind(device, word):
    return word in device.model.lower()


def _chain(resistors, start, end):
    """Resistors in series from start to end through unnamed nets only."""
    paths = []

    def walk(node, chain, used):
        for resistor in resistors:
            if id(resistor) in used or node not in resistor.nodes[:2]:
                continue
            other = resistor.nodes[1] if resistor.nodes[0] == node else resistor.nodes[0]
            if other == end:
                paths.append(chain + [resistor])
            elif other not in STRING_ENDS and other != start:
                walk(other, chain + [resistor], used | {id(resistor)})

    walk(start, [], set())
    if len(paths) != 1:
        raise ModelError(f"netlist: {len(paths)} resistor strings from {start} to {end}")
    return paths[0]


def core_parts(text):
    """Find the PMOS sources, pnps, resistor strings and amplifier of the core."""
    devices = flatten(read_subckts(text), CORE)

    sources = {drain: [] for drain in SOURCE_DRAINS}
    for device in devices:
        if _kind(device, "pfet") and len(device.nodes) == 4:
            # extraction writes a finger's drain and source in either order
            first, gate, second, _ = device.nodes
            if gate != "vg" or "vdd" not in (first, second):
                continue
            drain = second if first == "vdd" else first
            if drain in sources:
                sources[drain].append(device)
    for drain, group in sources.items():
        if not group:
            raise ModelError(f"netlist: no PMOS source on VG drives {drain}")

    pnps = [d for d in devices if _kind(d, "pnp")]
    unit = [d for d in pnps if d.nodes[2] == "va"]
    array = [d for d in pnps if d.nodes[2] == "eb"]
    if not unit or not array:
        raise ModelError("netlist: no pnp on VA or on EB")

    resistors = [d for d in devices if _kind(d, "res_high_po")]
    r1 = _chain(resistors, "vb", "eb")

    amp = [d for d in devices if any(AMP_NET.match(n) for n in d.nodes)]
    if not amp:
        raise ModelError("netlist: no amplifier device")
    for device in amp:
        for node in device.nodes:
            if not AMP_NET.match(node) and node not in AMP_PORTS:
                raise ModelError(f"netlist: amplifier device {device.name} meets {node}")
    inputs = [d for d in amp if d.nodes[1] in ("tapa", "tapb")]
    if {d.nodes[1] for d in inputs} != {"tapa", "tapb"}:
        raise ModelError("netlist: the amplifier's input pair is not on TAPA and TAPB")

    return Core(sources, unit, array, r1,
                _chain(resistors, "va", "tapa"), _chain(resistors, "tapa", "vss"),
                _chain(resistors, "vb", "tapb"), _chain(resistors, "tapb", "vss"), amp)


def string_lines(chain, prefix, start, end):
    """A resistor string between two nets, bodies on VSS, inner nets renamed."""
    lines, node = [], start
    for k, device in enumerate(chain):
        after = end if k == len(chain) - 1 else f"{prefix}_{k + 1}"
        lines.append(" ".join([f"X{prefix}_{k + 1}", node, after, "0", device.model,
                               *device.params]))
        node = after
    return lines


def segment_line(device, name, start, end, scale=1.0):
    """One segment of a string, its length scaled."""
    params = []
    for word in device.params:
        key, _, value = word.partition("=")
        if key.lower() == "l":
            word = f"{key}={float(value) * scale:g}"
        params.append(word)
    if not any(w.lower().startswith("l=") for w in params):
        raise ModelError(f"netlist: segment {device.name} has no length")
    return " ".join([f"X{name}", start, end, "0", device.model, *params])
