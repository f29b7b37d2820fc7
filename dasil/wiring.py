# ------------------------------------------------------------------------
# wiring.py
# Series resistance and wiring capacitance of the core from its extraction
# ------------------------------------------------------------------------
import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
MIM = "cap_cmim"

# ---------------------------------------------------------------- the core
# Each transistor of the schematic by its model, gate net and channel nets
# (drain first). Magic may swap drain and source of a finger, so a finger
# is matched on the set of its channel nets.
TRANSISTORS = {
    "M1": (NMOS, "ntank_n", "ntank_p", "nsrc"),
    "M2": (NMOS, "ntank_p", "ntank_n", "nsrc"),
    "M3": (PMOS, "ptank_n", "ptank_p", "psrc"),
    "M4": (PMOS, "ptank_p", "ptank_n", "psrc"),
    "M5": (PMOS, "ibias_p", "psrc", "vdd"),
    "M6": (PMOS, "ibias_p", "ibias_p", "vdd"),
    "M7": (NMOS, "ibias_n", "nsrc", "vss"),
    "M8": (NMOS, "ibias_n", "ibias_n", "vss"),
}

# Each capacitor by its top plate's net and its bottom plate's net
CAPACITORS = {
    "C1": ("ntank_p", "ptank_p"),
    "C2": ("ntank_n", "ptank_n"),
    "C3": ("ntank_p", "ntank_n"),
}

# Terminals whose series resistance is measured, and what each is measured
# to: a port of the core, or the terminals of another device that meet it
# on an inner net. Gates and plates are measured too. The differential
# current of a pair flows from one source to the other, so the series
# resistance of a pair's source to its common node is taken as half the
# source-to-source resistance (nsrc.pair, psrc.pair); the sources are also
# measured to the tail drain, for the mirror check.
PORT = "port"
PAIR_SOURCES = {
    "nsrc.pair": ("nsrc", "M1.S", "M2.S"),
    "psrc.pair": ("psrc", "M3.S", "M4.S"),
}
TERMINALS = {
    "M1.D": ("ntank_p", PORT),
    "M2.D": ("ntank_n", PORT),
    "M1.S": ("nsrc", "M7.D"),
    "M2.S": ("nsrc", "M7.D"),
    "M1.G": ("ntank_n", PORT),
    "M2.G": ("ntank_p", PORT),
    "M3.D": ("ptank_p", PORT),
    "M4.D": ("ptank_n", PORT),
    "M3.S": ("psrc", "M5.D"),
    "M4.S": ("psrc", "M5.D"),
    "M3.G": ("ptank_n", PORT),
    "M4.G": ("ptank_p", PORT),
    "M7.D": ("nsrc", "M1.S M2.S"),
    "M5.D": ("psrc", "M3.S M4.S"),
    "M5.S": ("vdd", PORT),
    "M7.S": ("vss", PORT),
    "C1.PLUS": ("ntank_p", PORT),
    "C2.PLUS": ("ntank_n", PORT),
    "C1.MINUS": ("ptank_p", PORT),
    "C2.MINUS": ("ptank_n", PORT),
    "C3.PLUS": ("ntank_p", PORT),
    "C3.MINUS": ("ntank_n", PORT),
}

# Each _p terminal and its _n mirror under the layout budget, drains,
# sources and plates, and the gates, which are reported beside them
MIRRORS = (("M1.D", "M2.D"), ("M1.S", "M2.S"), ("M3.D", "M4.D"), ("M3.S", "M4.S"),
           ("C1.PLUS", "C2.PLUS"), ("C1.MINUS", "C2.MINUS"))
GATE_MIRRORS = (("M1.G", "M2.G"), ("M3.G", "M4.G"))
TANK_NETS = ("ntank_p", "ntank_n", "ptank_p", "ptank_n")
NET_MIRRORS = (("ntank_p", "ntank_n"), ("ptank_p", "ptank_n"))

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class WiringError(ValueError):
    pass


# ---------------------------------------------------------------- reading
def value(text, where):
    found = NUMBER.match(text.strip())
    if not found:
        raise WiringError(f"{where}: {text!r} is not a number")
    scale = UNITS[found.group(2).lower()] if found.group(2) else 1.0
    result = float(found.group(1)) * scale
    if not np.isfinite(result):
        raise WiringError(f"{where}: {text!r} is not a finite number")
    return result


def net_of(node):
    """The schematic net of an extracted node: Magic names each node NET__place."""
    return node.split("__", 1)[0]


@dataclass
class Finger:
    model: str
    nodes: tuple
    w: float
    l: float


@dataclass
class Extraction:
    cell: str
    ports: tuple
    fingers: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


def read(path):
    """Read Magic's flat extracted netlist of the core; any line it cannot place fails."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no extracted netlist")
    lines = path.read_text().splitlines()
    extraction = None
    ended = False
    for number, line in enumerate(lines, 1):
        where = f"{path.name}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if extraction is not None or len(words) < 3:
                raise WiringError(f"{where}: a second or empty .subckt line")
            extraction = Extraction(cell=words[1], ports=tuple(words[2:]))
            continue
        if extraction is None or ended:
            raise WiringError(f"{where}: {line.strip()!r} lies outside the subcircuit")
        if head == ".ends":
            ended = True
        elif head.startswith("x"):
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            if not plain or "w" not in parameters or "l" not in parameters:
                raise WiringError(f"{where}: a device line without model, w or l")
            model, nodes = plain[-1], tuple(plain[:-1])
            expected = 2 if model == MIM else 4
            if model not in (NMOS, PMOS, MIM) or len(nodes) != expected:
                raise WiringError(f"{where}: device {model} with {len(nodes)} nodes is not a core device")
            extraction.fingers.append(Finger(model, nodes, value(parameters["w"], where),
                                             value(parameters["l"], where)))
        elif head.startswith(("r", "c")):
            if len(words) != 4:
                raise WiringError(f"{where}: {line.strip()!r} is not 'NAME NODE NODE VALUE'")
            amount = value(words[3], where)
            if amount < 0 or (head.startswith("r") and amount == 0):
                raise WiringError(f"{where}: {words[3]} is not a positive value")
            target = extraction.resistors if head.startswith("r") else extraction.capacitors
            target.append((words[1], words[2], amount))
        else:
            raise WiringError(f"{where}: unread line {line.strip()!r}")
    if extraction is None or not ended:
        raise WiringError(f"{path}: no complete .subckt")
    if not extraction.fingers:
        raise WiringError(f"{path}: the subcircuit holds no device")
    for first, second, _ in extraction.resistors:
        if net_of(first) != net_of(second):
            raise WiringError(f"{path}: a wiring resistor joins {first} and {second} of two nets")
    return extraction


# ---------------------------------------------------------------- devices
def devices(extraction):
    """Terminal nodes of each schematic device: NAME.PIN -> list of nodes, one a finger."""
    found = {}
    for finger in extraction.fingers:
        nets = [net_of(node) for node in finger.nodes]
        matches = []
        if finger.model == MIM:
            for name, (top, bottom) in CAPACITORS.items():
                if nets == [top, bottom]:
                    matches.append((name, {"PLUS": finger.nodes[0], "MINUS": finger.nodes[1]}))
        else:
            drain, gate, source = finger.nodes[:3]
            for name, (model, gate_net, drain_net, source_net) in TRANSISTORS.items():
                if model != finger.model or net_of(gate) != gate_net:
                    continue
                if [net_of(drain), net_of(source)] == [drain_net, source_net]:
                    matches.append((name, {"D": drain, "G": gate, "S": source}))
                elif [net_of(source), net_of(drain)] == [drain_net, source_net]:
                    matches.append((name, {"D": source, "G": gate, "S": drain}))
        if len(matches) != 1:
            raise WiringError(f"finger {finger.model} on {nets} matches {len(matches)} devices of the core")
        name, pins = matches[0]
        for pin, node in pins.items():
            found.setdefault(f"{name}.{pin}", []).append(node)
    return found


# ---------------------------------------------------------------- network
def series_resistance(resistors, terminal, reference):
    """Series resistance from a terminal to a reference, both given as lists of nodes.

    Each node of the terminal (a finger, listed once per finger) draws an
    equal share of a unit current, the reference nodes are joined at zero
    volts, and the resistance is the power of the network over the square
    of the current: sum(I_k V_k) for a total of 1 A.
    """
    terminal, reference = list(terminal), set(reference)
    if not terminal or not reference:
        raise WiringError("an empty terminal or reference")
    nodes = sorted(set(terminal) | reference | {node for a, b, _ in resistors for node in (a, b)})
    index = {node: position for position, node in enumerate(nodes)}
    size = len(nodes)
    rows = [index[a] for a, b, _ in resistors]
    cols = [index[b] for a, b, _ in resistors]
    conductance = np.array([1 / r for _, _, r in resistors])
    adjacency = coo_matrix((conductance, (rows, cols)), shape=(size, size)).tocsr()
    adjacency = adjacency + adjacency.T
    # Every terminal node must reach the reference through the wiring
    _, labels = connected_components(adjacency, directed=False)
    grounded = {labels[index[node]] for node in reference}
    for node in set(terminal):
        if labels[index[node]] not in grounded:
            raise WiringError(f"{node} has no wiring path to {sorted(reference)[0]}")
    laplacian = (coo_matrix((np.asarray(adjacency.sum(axis=1)).ravel(), (range(size), range(size))),
                            shape=(size, size)) - adjacency).tocsr()
    # pieces of the net that reach no reference carry no current
    free = [index[node] for node in nodes if node not in reference and labels[index[node]] in grounded]
    if not free:
        return 0.0
    current = np.zeros(size)
    for node in terminal:
        current[index[node]] += 1 / len(terminal)
    voltage = np.zeros(size)
    if any(current[free]):
        system = laplacian[free][:, free]
        voltage[free] = spsolve(system.tocsc(), current[free]) if len(free) > 1 else \
            current[free] / system.toarray()[0, 0]
    if not np.isfinite(voltage).all():
        raise WiringError("the wiring network could not be solved")
    return float(current @ voltage)


def net_resistors(extraction, net):
    return [entry for entry in extraction.resistors if net_of(entry[0]) == net]


def resistances(extraction):
    """Series resistance of each measured terminal, in ohms."""
    found = devices(extraction)
    required = [f"{name}.G" for name in TRANSISTORS] + ["C1.PLUS", "C2.PLUS"]
    missing = [terminal.split(".")[0] for terminal in required if terminal not in found]
    if missing:
        raise WiringError(f"the extraction holds no {', '.join(missing)}")
    result = {}
    for terminal, (net, target) in TERMINALS.items():
        name = terminal.split(".")[0]
        if name == "C3" and terminal not in found:
            continue
        if terminal not in found:
            raise WiringError(f"the extraction holds no {terminal}")
        if target == PORT:
            if net not in extraction.ports:
                raise WiringError(f"{net} is not a port of {extraction.cell}")
            reference = [net]
        else:
            reference = []
            for other in target.split():
                if other not in found:
                    raise WiringError(f"the extraction holds no {other}")
                reference += found[other]
        result[terminal] = series_resistance(net_resistors(extraction, net), found[terminal], reference)
    for key, (net, first, second) in PAIR_SOURCES.items():
        result[key] = series_resistance(net_resistors(extraction, net), found[first], found[second]) / 2
    return result


def capacitances(extraction):
    """Wiring capacitance of each net to every other net, in farads."""
    totals = {}
    for first, second, amount in extraction.capacitors:
        nets = {net_of(first), net_of(second)}
        if len(nets) == 1:
            continue
        for net in nets:
            totals[net] = totals.get(net, 0.0) + amount
    return totals


def measure(path):
    extraction = read(path)
    found = capacitances(extraction)
    missing = [net for net in TANK_NETS if not found.get(net, 0.0) > 0]
    if missing:
        raise WiringError(f"{path}: no wiring capacitance on {missing}")
    return {"cell": extraction.cell, "resistance": resistances(extraction),
            "capacitance": {net: found[net] for net in sorted(found)}}


# ---------------------------------------------------------------- report
def mirror_ratio(first, second):
    """The larger of two values over the smaller, so the order never matters."""
    low, high = sorted((first, second))
    if low <= 0:
        return float("inf") if high > 0 else 1.0
    return high / low


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dasil.wiring")
    parser.add_argument("netlist", help="extracted netlist of the core")
    parser.add_argument("--json", action="store_true")
    arguments = parser.parse_args(argv)
    try:
        figures = measure(arguments.netlist)
    except WiringError as error:
        print(f"dasil.wiring: {error}", file=sys.stderr)
        return 1
    if arguments.json:
        print(json.dumps(figures, indent=1))
        return 0
    for terminal, ohms in figures["resistance"].items():
        print(f"{terminal:10s} {ohms:8.3f} ohm")
    for net, farads in figures["capacitance"].items():
        print(f"{net:10s} {farads * 1e15:8.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
