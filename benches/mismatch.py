# ---------------------------------------------------------------------------
# mismatch.py   One mismatch sample's draws, carried into block decks
# ---------------------------------------------------------------------------
"""A block deck holds fewer devices than the whole circuit, so the same seed
draws other values in it. Block benches therefore read what the seed drew for
each device in the whole circuit and set the block's devices to those values
by alter."""

import re
from pathlib import Path

import enfbench as bench
from enfmeas.netlist import logical_lines

# ---------------------------------------------------------------------------
# kit devices and the parameters their mismatch draws
# ---------------------------------------------------------------------------
KINDS = {
    "npn13g2": ("q", "qnpn13g2", ("area",)),
    "sg13_hv_nmos": ("n", "nsg13_hv_nmos", ("delvto", "factuo", "w", "l")),
    "sg13_lv_nmos": ("n", "nsg13_lv_nmos", ("delvto", "factuo", "w", "l")),
    "rppd": ("n", "nr1", ("nsmm_rsh", "nsmm_w", "nsmm_l")),
    "cap_cmim": ("c", "c1", ("scale",)),
}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise bench.BenchError(f"cannot read {text!r} as a number")
    return float(match[1]) * SCALE.get(match[2][:1].lower(), 1.0)


def subcircuits(text):
    """{name: (ports, [(instance, nets, model, {param: text})])} from a SPICE text."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0].lower().startswith("x"):
            plain = [w for w in words if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words if "=" in w)
            found[current][1].append((plain[0].lower(), plain[1:-1], plain[-1].lower(), params))
    return found


def kit_devices(text, cell, path):
    """[(path, kind, {param: text})] of every kit device under an instance of cell."""
    circuits, found = subcircuits(text), []

    def walk(name, where):
        for instance, _, model, params in circuits[name][1]:
            if model in KINDS:
                found.append((f"{where}.{instance}", model, params))
            elif model in circuits:
                walk(model, f"{where}.{instance}")

    walk(cell, path)
    return found


def reference(path, kind, param):
    letter, inner, _ = KINDS[kind]
    return f"@{letter}.{path}.{inner}[{param}]"


def nominal(kind, params, param):
    if param in ("area", "factuo", "scale"):
        return 1.0
    if param in ("w", "l"):
        return number(params[param])
    return 0.0


# ---------------------------------------------------------------------------
# draws of the whole circuit
# ---------------------------------------------------------------------------
def block_devices(blocks):
    """[(block-deck path, kind, params)] of every kit device under the enf_top instances named."""
    text = bench.netlist_text()
    devices = []
    top = subcircuits(text)["enf_top"][1]
    for instance, _, model, _ in top:
        if instance in blocks:
            devices += kit_devices(text, model, instance)
    return devices


def draws(devices, fin, range_pin):
    """What the header's seed drew for each device, read from the whole circuit of the spurs bench.

    The whole-circuit decks of every bench hold the same devices in the same
    order, so one seed draws the same values in each of them."""
    lines = bench.circuit(fin, range_pin, 4, 0, start="op")
    commands = ["op"]
    for path, kind, _ in devices:
        for param in KINDS[kind][2]:
            commands += [f"let value = {reference('xdut.' + path, kind, param)}",
                         f"echo draw {path} {param} $&value"]
    text = bench.run("draws", lines + bench.control(commands))
    found = {}
    for path, param, value in re.findall(r"(?m)^draw (\S+) (\S+) (\S+)\s*$", text):
        found[(path, param)] = float(value)
    wanted = sum(len(KINDS[kind][2]) for _, kind, _ in devices)
    if len(found) != wanted:
        raise bench.BenchError(f"read {len(found)} drawn values of {wanted}")
    return found


def alters(devices, values):
    """alter lines that set every device to values[(path, param)]."""
    return [f"alter {reference(path, kind, param)} = {values[(path, param)]:.10g}"
            for path, kind, _ in devices for param in KINDS[kind][2]]


def nominals(devices):
    return {(path, param): nominal(kind, params, param) for path, kind, params in devices for param in KINDS[kind][2]}


def sample_values(devices, fin, range_pin):
    """Each device's value in this run: the sample's draw under a mismatch header, else nominal."""
    if "_mismatch" in Path(bench.setting("header")).read_text():
        return draws(devices, fin, range_pin)
    return nominals(devices)
