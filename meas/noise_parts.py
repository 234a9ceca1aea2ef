# ==========================================================================
# noise_parts.py   output noise by device, group and rank
# ==========================================================================
"""Contributions to the integrated output noise from ngspice's noise2 plot.

noise_parts.txt is `print all` of that plot: lines `NAME = VALUE` with
onoise_total, onoise_total_DEVICE (a device's integrated output noise, V) and
onoise_total_DEVICE_SOURCE (one noise source of it), and the same with
inoise. A device is a name that extends no other name by `_...`; every other
onoise name is a source of the longest device it extends. The device totals
add up in quadrature to onoise_total, which is checked.

    instance   device name without the simulator's model prefix (n., r.) and
               the kit's inner device (.nsg13_lv_pmos, .nr1, .r1)
    group      sqrt of the sum of squares of its devices
    share      (group / total)^2, the part of the output noise power
    ENC_i      ENC * group / total
"""

import math
import re

from meas import MeasError

TOTAL = "onoise_total"
QUADRATURE_TOLERANCE = 0.01
LINE = re.compile(r"^(\S.*?)\s+=\s+(\S+)\s*$")


def read_parts(path):
    """onoise_total and the onoise names (without 'onoise_total_') with their values."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise MeasError(f"{path}: cannot read ({e.strerror})")
    total = None
    parts = []
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        m = LINE.match(line)
        if not m:
            raise MeasError(f"{path}:{n}: not 'name = value': {line.strip()!r}")
        name, value = m.groups()
        try:
            v = float(value)
        except ValueError:
            raise MeasError(f"{path}:{n}: not a number: {value!r}")
        if not math.isfinite(v) or v < 0.0:
            raise MeasError(f"{path}:{n}: not a noise figure: {value!r}")
        if name == TOTAL:
            if total is not None:
                raise MeasError(f"{path}:{n}: {TOTAL} given twice")
            total = v
        elif name.startswith(TOTAL + "_"):
            parts.append((name[len(TOTAL) + 1:], v))
    if total is None or total <= 0.0:
        raise MeasError(f"{path}: no positive {TOTAL}")
    if not parts:
        raise MeasError(f"{path}: no device contributions")
    return total, parts


def device_totals(total, parts):
    """{device: integrated output noise (V)}; the sources are set aside, and
    the devices must add up in quadrature to TOTAL."""
    names = {name for name, _ in parts}
    devices = {}
    for name, value in parts:
        extended = [other for other in names if other != name and name.startswith(other + "_")]
        if extended:
            continue
        if name in devices:
            raise MeasError(f"device {name} given twice")
        devices[name] = value
    rss = math.sqrt(sum(v * v for v in devices.values()))
    if abs(rss - total) > QUADRATURE_TOLERANCE * total:
        raise MeasError(f"devices add up to {rss:g} V in quadrature, {TOTAL} is {total:g} V")
    return devices


def instance(device):
    """Netlist instance of a simulator device name: n.xcsa.xamp.xm1.nsg13_lv_pmos
    -> xcsa.xamp.xm1."""
    fields = device.split(".")
    if len(fields) < 3:
        return device
    return ".".join(fields[1:-1])


def group(devices, roles):
    """{label: rss} with each device under the first role whose pattern
    matches its full name, or under its own instance."""
    powers = {}
    for device, value in devices.items():
        label = next((label for label, pattern in roles if re.search(pattern, device)), instance(device))
        powers[label] = powers.get(label, 0.0) + value * value
    return {label: math.sqrt(p) for label, p in powers.items()}


def ranked(groups, count):
    """The COUNT largest groups, largest first, as (label, value)."""
    if count < 1:
        raise MeasError("at least one contribution must be listed")
    order = sorted(groups.items(), key=lambda item: -item[1])
    return order[:count]


def contributions(groups, total, enc, count):
    """(label, V rms, share of the output power, ENC_i electrons) of the COUNT
    largest groups."""
    if enc <= 0.0:
        raise MeasError(f"ENC {enc:g} is not positive")
    return [(label, v, (v / total) ** 2, enc * v / total) for label, v in ranked(groups, count)]

