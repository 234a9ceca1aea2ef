#!/usr/bin/env python3
# ==========================================================================
# area_estimate.py   block areas of the datasheet
# ==========================================================================
"""Usage: python3 scripts/area_estimate.py SIGNOFF_BUILD DATASHEET

The schematic blocks get the device area of their hand-written netlists in
cells/ times LAYOUT_FACTOR. pt_disc's drawn area comes from SIGNOFF_BUILD/
pt_disc/report.json and the routed controller's from the flow bench's
command.log under SIGNOFF_BUILD/pace_tally/spec/flow. A controller figure that
is absent is written as 'not run'; a missing pt_disc figure fails.
"""

import glob
import json
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import MeasError                        # noqa: E402
from meas.datasheet import read_figures, replace_block   # noqa: E402

SCHEMATIC_BLOCKS = ["pt_bias", "pt_csa", "pt_shaper"]

# Wiring, spacing, wells and guard rings around the devices of a block
# that is not drawn yet.
LAYOUT_FACTOR = 2.5

# contact head of the kit's rsil, rppd and rhigh models (lhead), m
RESISTOR_HEAD = 0.86e-6

MOS       = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
RESISTORS = {"rsil", "rppd", "rhigh"}
CAPACITOR = "cap_cmim"
WIRE_LOAD = "cw_"
SUFFIX    = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER    = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


# ==========================================================================
# Netlist device area
# ==========================================================================
def spice_number(text):
    m = NUMBER.match(text.lower())
    if not m:
        raise MeasError(f"not a number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def read_subcircuits(text):
    """{name: [(model, {param: text}), ...]} of the x instances of each
    subcircuit; estimated wire loads (cw_...) carry no area."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            current = subcircuits.setdefault(fields[1], [])
        elif fields[0] == ".ends":
            current = None
        elif current is not None and fields[0].startswith("x"):
            params = dict(f.split("=", 1) for f in fields if "=" in f)
            nodes = [f for f in fields[1:] if "=" not in f]
            if not nodes:
                raise MeasError(f"instance without a model: {line!r}")
            current.append((nodes[-1], params))
        elif current is not None and not fields[0].startswith(WIRE_LOAD):
            raise MeasError(f"neither a kit device nor a wire load: {line!r}")
    return subcircuits


def param(params, key, model):
    if key not in params:
        raise MeasError(f"{model} without {key}=")
    return spice_number(params[key])


def device_area(model, params):
    """Area of one kit device, m2."""
    if model in MOS:
        area = param(params, "w", model) * param(params, "l", model)
    elif model == CAPACITOR:
        area = param(params, "w", model) * param(params, "l", model)
    elif model in RESISTORS:
        bends = spice_number(params.get("b", "0"))
        area = param(params, "w", model) * ((bends + 1) * param(params, "l", model) + RESISTOR_HEAD)
    else:
        raise MeasError(f"no area for a {model}")
    return area * spice_number(params.get("m", "1"))


def block_area(subcircuits, name, seen=()):
    """Device area of subcircuit NAME with everything it instantiates, m2."""
    if name not in subcircuits:
        raise MeasError(f"no subcircuit {name}")
    if name in seen:
        raise MeasError(f"{name} instantiates itself")
    total = 0.0
    for model, params in subcircuits[name]:
        if model in subcircuits:
            if "m" in params:
                raise MeasError(f"m= on the subcircuit {model}")
            total += block_area(subcircuits, model, seen + (name,))
        else:
            total += device_area(model, params)
    return total


# ==========================================================================
# Drawn and routed areas
# ==========================================================================
def drawn_area(build):
    path = os.path.join(build, "pt_disc", "report.json")
    try:
        with open(path) as f:
            figures = json.load(f)["figures"]
    except (OSError, ValueError, KeyError) as e:
        raise MeasError(f"{path}: no figures ({e})")
    value = figures.get("pt_disc.area_um2")
    if not isinstance(value, (int, float)) or value <= 0:
        raise MeasError(f"{path}: no pt_disc.area_um2 figure")
    return float(value)


def routed_area(build):
    """The flow bench's area_um2, or None where it has not run."""
    logs = sorted(glob.glob(os.path.join(build, "pace_tally", "spec", "flow", "*", "command.log")))
    values = set()
    for log in logs:
        figures = read_figures(log)
        if "area_um2" in figures:
            values.add(figures["area_um2"])
    if len(values) > 1:
        raise MeasError(f"flow logs disagree on area_um2: {sorted(values)}")
    return values.pop() if values else None


def main(argv):
    if len(argv) != 2:
        raise MeasError("usage: area_estimate.py SIGNOFF_BUILD DATASHEET")
    build, datasheet = argv

    # drawn core first: without it the table has no anchor
    disc = drawn_area(build)
    text = ""
    for block in SCHEMATIC_BLOCKS:
        with open(os.path.join(ROOT, "cells", f"{block}.spice")) as f:
            text += f.read() + "\n"
    subcircuits = read_subcircuits(text)
    controller = routed_area(build)

    lines = [
        f"<!-- generated by scripts/area_estimate.py from cells/ ({', '.join(SCHEMATIC_BLOCKS)}),"
        f" {os.path.relpath(build, ROOT)}/pt_disc/report.json and the flow bench's log"
        " of the last sign-off run -->",
        "",
        "The area of each block is given below. The blocks that are not drawn yet are",
        "estimated from the gate area of their transistors, the MIM capacitor area and",
        f"the resistor bodies with their contact heads, times {LAYOUT_FACTOR:g} for wiring, spacing,",
        "wells and guard rings.",
        "",
        "| block | device area, um2 | area, um2 | source |",
        "|---|---|---|---|",
    ]
    rows = []
    for block in SCHEMATIC_BLOCKS:
        device_um2 = block_area(subcircuits, block) * 1e12
        rows.append(f"| {block} | {device_um2:.0f} | {device_um2 * LAYOUT_FACTOR:.0f} | estimate from device area |")
    rows.append(f"| pt_disc | | {disc:.0f} | drawn, measured by signoff |")
    routed = "not run" if controller is None else f"{controller:.0f}"
    rows.append(f"| pt_ctrl | | {routed} | routed |")
    replace_block(datasheet, "area_estimate.py", lines + rows)
    print("\n".join(rows))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasError as e:
        sys.exit(f"area_estimate.py: error: {e}")
