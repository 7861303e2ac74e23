"""Noise of one instance's devices, summed from an ngspice ASCII raw file of an integrated noise plot."""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402


class NoiseError(measure.MeasureError):
    """A missing file, a garbled header or value, a complex or multi-point plot, or a group with no
    device."""


def read_raw(path):
    """Variables of a one-point real ASCII raw file (`write FILE all` after `set filetype=ascii`):
    name -> value."""
    if not os.path.isfile(path):
        raise NoiseError(f"missing raw file: {path}")
    with open(path) as f:
        lines = f.read().splitlines()
    nvars = npoints = None
    flags = ""
    i = 0
    while i < len(lines) and not lines[i].startswith("Variables:"):
        ln = lines[i]
        if ln.startswith("No. Variables:"):
            nvars = int(ln.split(":", 1)[1])
        elif ln.startswith("No. Points:"):
            npoints = int(ln.split(":", 1)[1])
        elif ln.startswith("Flags:"):
            flags = ln.split(":", 1)[1].strip()
        i += 1
    if nvars is None or npoints is None or i == len(lines):
        raise NoiseError(f"{path}: no raw-file header")
    if npoints != 1:
        raise NoiseError(f"{path}: {npoints} points, not one integrated point")
    if "complex" in flags:
        raise NoiseError(f"{path}: complex values, not an integrated noise plot")
    names = []
    for ln in lines[i + 1:i + 1 + nvars]:
        parts = ln.split()
        if len(parts) < 2 or not parts[0].isdigit() or int(parts[0]) != len(names):
            raise NoiseError(f"{path}: garbled variable line {ln!r}")
        m = re.fullmatch(r"v\((.+)\)", parts[1])
        names.append(m.group(1) if m else parts[1])
    j = i + 1 + nvars
    if j >= len(lines) or not lines[j].startswith("Values:"):
        raise NoiseError(f"{path}: no Values section after {nvars} variables")
    values = []
    for ln in lines[j + 1:]:
        parts = ln.split()
        if not parts:
            continue
        try:
            values.append(float(parts[-1]))
        except ValueError:
            raise NoiseError(f"{path}: not a number in {ln!r}")
    if len(values) != nvars:
        raise NoiseError(f"{path}: {len(values)} values for {nvars} variables")
    for v in values:
        if math.isnan(v) or math.isinf(v):
            raise NoiseError(f"{path}: nan or inf among the values")
    return dict(zip(names, values))


def group_noise(values, kind, instance):
    """(flicker^2, white^2, devices) of every device under `instance` (e.g. 'xa1') in a plot.

    kind is 'inoise' or 'onoise'. Squares are in V^2 (integrated). The plot holds, for every device,
    its total and each of its generators, already integrated over the band:
        inoise_total.m.<path>.msky130_fd_pr__<model>            MOSFET total
        inoise_total.m.<path>.msky130_fd_pr__<model>.1overf     its flicker generator
        inoise_total_r.<path>.<element>                         resistor element total
        inoise_total_r.<path>.<element>_1overf                  its flicker generator
    Generators are uncorrelated, so squares add: white^2 = total^2 - 1overf^2. Devices are found by
    their instance path, not by name, so the sum holds for an extracted netlist's renumbered devices.
    """
    if kind not in ("inoise", "onoise"):
        raise NoiseError(f"kind {kind!r} is not inoise or onoise")
    inst = re.escape(instance.lower())
    mos = re.compile(rf"{kind}_total\.m\.{inst}\.(.+)\.msky130_fd_pr__[a-z0-9_]+")
    res = re.compile(rf"{kind}_total_r\.{inst}\.(.+)")
    lower = {k.lower(): v for k, v in values.items()}
    flicker = white = 0.0
    devices = 0
    for name, total in lower.items():
        if mos.fullmatch(name):
            f = lower.get(name + ".1overf")
            if f is None:
                raise NoiseError(f"{name}: no 1overf generator")
        elif res.fullmatch(name) and not name.endswith(("_1overf", "_thermal")):
            f = lower.get(name + "_1overf", 0.0)
        else:
            continue
        devices += 1
        flicker += f * f
        white += max(total * total - f * f, 0.0)
    if devices == 0:
        raise NoiseError(f"no {kind} device of instance {instance!r} in the plot")
    return flicker, white, devices
