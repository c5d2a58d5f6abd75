# ---------------------------------------------------------------------------
# netlist.py   Kit devices of a SPICE hierarchy, by full node name
# ---------------------------------------------------------------------------
"""Finds every instance of chosen kit devices under a top instance and names the
nodes on its pins as ngspice does (xtop.xblock.net), so that a testbench can save
and judge them."""

import re

from . import MeasurementError

DEVICE_PINS = {
    "npn13g2": ("c", "b", "e", "bn"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
}
GROUND = {"0", "gnd!"}


def logical_lines(text):
    """The netlist's lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.split("\n"):
        line = re.split(r"\s;|\s\$\s", raw.rstrip(), maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse(text):
    """Return {subckt name (lower case): (ports, [instance word lists])}."""
    circuits, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            if current is not None:
                raise MeasurementError(f"subckt {words[1]} opens inside {current}")
            if len(words) < 2:
                raise MeasurementError("a .subckt without a name")
            current = words[1].lower()
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            circuits[current] = (ports, [])
        elif first == ".ends":
            if current is None:
                raise MeasurementError(".ends without .subckt")
            current = None
        elif current is not None and first.startswith("x"):
            circuits[current][1].append([word for word in words if "=" not in word])
    if current is not None:
        raise MeasurementError(f"subckt {current} is never closed")
    return circuits


def devices(circuits, top_cell, top_instance, top_nodes, kinds):
    """Every device of the given kinds under top_cell, as (path, kind, {pin: node name}).

    top_nodes maps the top cell's ports to the deck's node names. Ground is "0".
    """
    kinds = {kind.lower() for kind in kinds}
    if unknown := kinds - set(DEVICE_PINS):
        raise MeasurementError(f"no pin list for {', '.join(sorted(unknown))}")
    found = []

    def walk(cell, path, nodes):
        if cell not in circuits:
            raise MeasurementError(f"no subckt {cell} in the netlist")
        ports, instances = circuits[cell]
        if len(ports) != len(nodes):
            raise MeasurementError(f"{path}: {cell} has {len(ports)} ports, given {len(nodes)} nodes")
        names = {port.lower(): node for port, node in zip(ports, nodes)}

        def full(net):
            net = net.lower()
            if net in names:
                return names[net]
            return "0" if net in GROUND else f"{path}.{net}"

        for words in instances:
            instance, model = words[0].lower(), words[-1].lower()
            pins = [full(net) for net in words[1:-1]]
            if model in kinds:
                if len(pins) != len(DEVICE_PINS[model]):
                    raise MeasurementError(f"{path}.{instance}: {model} needs {len(DEVICE_PINS[model])} pins")
                found.append((f"{path}.{instance}", model, dict(zip(DEVICE_PINS[model], pins))))
            elif model in circuits:
                walk(model, f"{path}.{instance}", pins)

    walk(top_cell.lower(), top_instance.lower(), [node.lower() for node in top_nodes])
    return found
