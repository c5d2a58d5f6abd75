# ---------------------------------------------------------------------------
# noise.py   Output noise of a .noise run, by device
# ---------------------------------------------------------------------------
"""Reads the ASCII rawfile of an ngspice noise1 plot written with sqrnoise set
(densities in V^2/Hz), and splits the output noise into device totals."""

import re

import numpy as np

from . import MeasurementError

TOTAL = "onoise_spectrum"


def read_raw(path):
    """[(name, values)] of an ASCII rawfile with real values, in file order.

    Names may hold spaces and may repeat (a model can give two noise sources
    one name), so the pairs are not put in a dict.
    """
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise MeasurementError(f"{path}: no Values section")
    fields = dict(re.findall(r"(?m)^(No\. Variables|No\. Points|Flags):\s*(.+)$", head))
    if fields.get("Flags", "").strip() != "real":
        raise MeasurementError(f"{path}: not a real-valued ASCII rawfile")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: variable or point count missing") from None
    _, marker, listing = head.partition("Variables:\n")
    names = []
    for line in listing.splitlines():
        parts = line.strip("\n").split("\t")
        if len(parts) != 4 or parts[0] != "" or not parts[1].isdigit() or int(parts[1]) != len(names):
            raise MeasurementError(f"{path}: unreadable variable line {line!r}")
        names.append(parts[2])
    if len(names) != count:
        raise MeasurementError(f"{path}: {len(names)} variables listed, header says {count}")

    words = body.split()
    if len(words) != points * (count + 1):
        raise MeasurementError(f"{path}: {len(words)} values, expected {points * (count + 1)}")
    try:
        data = np.array(words, float).reshape(points, count + 1)
    except ValueError:
        raise MeasurementError(f"{path}: a value is not a number") from None
    if not np.array_equal(data[:, 0], np.arange(points)):
        raise MeasurementError(f"{path}: the points are not numbered in order")
    return [(name, data[:, index + 1]) for index, name in enumerate(names)]


def device_totals(vectors):
    """(scale, total, {device: density}) from the noise1 vectors, all in V^2/Hz.

    A device total is an onoise_ vector whose name has no other onoise_ vector
    as its stem; its parts (NAME_thermal, NAME 1/f noise) are left out. Every
    vector must be finite and non-negative, and the totals must add up to
    onoise_spectrum, or the run gives no figure.
    """
    if not vectors:
        raise MeasurementError("no vectors")
    scale = vectors[0][1]
    if np.any(scale <= 0) or np.any(np.diff(scale) <= 0):
        raise MeasurementError("the frequency scale is not positive and rising")
    for name, values in vectors:
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{name} is not finite")
        if np.any(values < 0):
            raise MeasurementError(f"{name} is negative (a fully-on switch can give negative thermal noise)")

    found = [name for name, _ in vectors]
    if found.count(TOTAL) != 1:
        raise MeasurementError(f"expected one {TOTAL}, found {found.count(TOTAL)}")
    total = dict(vectors)[TOTAL]
    names = {name for name in found if name.startswith("onoise_") and name != TOTAL}
    devices = {}
    for name, values in vectors:
        if name not in names or any(name[:cut.start()] in names for cut in re.finditer(r"[_ ]", name)):
            continue
        if name in devices:
            raise MeasurementError(f"device total {name} appears twice")
        devices[name[len("onoise_"):]] = values
    if not devices:
        raise MeasurementError("no device contributions")
    if not np.allclose(sum(devices.values()), total, rtol=1e-6, atol=0):
        raise MeasurementError("the device totals do not add up to the output noise")
    return scale, total, devices


def by_block(devices, parents):
    """Device totals summed by the leaf block they sit in.

    A device name is TYPE.INSTANCE...; the path is followed through the
    instances named in parents (the wiring-only levels) to the first other
    instance. Devices outside every subcircuit keep their own name.
    """
    blocks = {}
    for name, values in devices.items():
        parts = name.split(".")[1:] or [name]
        path = []
        for part in parts:
            path.append(part)
            if part not in parents:
                break
        key = ".".join(path)
        blocks[key] = blocks.get(key, 0) + values
    return blocks
