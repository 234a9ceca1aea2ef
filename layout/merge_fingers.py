#!/usr/bin/env python3
# ==========================================================================
# merge_fingers.py   parallel fingers of an extracted netlist as one device
# ==========================================================================
"""Usage: python3 layout/merge_fingers.py EXTRACTED.spice OUT.spice

Magic extracts every gate finger as a device of its own. Fingers with the same
model, length, gate, bulk and pair of source and drain nets are one device of
the summed width, with ng the number of fingers and the summed junction areas
and perimeters. A device whose four terminals sit on one net (a dummy) is
dropped. Every other line, the parasitic capacitors among them, is kept.
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def fail(message):
    sys.exit(f"merge_fingers.py: {message}")


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        fail(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def merge(lines):
    devices = {}
    order = []
    kept = []
    dropped = 0
    for line in join_continuations(lines):
        fields = line.split()
        if not fields or not fields[0][0] in "xX" or len(fields) < 6 or fields[5] not in MOS_MODELS:
            kept.append(("line", line))
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        params = {}
        for field in fields[6:]:
            key, eq, value = field.partition("=")
            if not eq:
                fail(f"unparsed field {field!r} in: {line}")
            params[key.lower()] = value
        for key in ("w", "l"):
            if key not in params:
                fail(f"no {key} in: {line}")
        if drain == gate == source == bulk:
            dropped += 1
            continue
        key = (model, params["l"], gate, bulk) + tuple(sorted((drain, source)))
        values = {k: number(params.get(k, "0")) for k in SUMMED}
        fingers = int(number(params.get("ng", "1")))
        if key not in devices:
            devices[key] = {"name": name, "drain": drain, "source": source,
                            "values": dict.fromkeys(SUMMED, 0.0), "ng": 0,
                            "extra": {k: v for k, v in params.items() if k not in SUMMED + ("l", "ng")}}
            order.append(key)
            kept.append(("device", key))
        entry = devices[key]
        if drain != entry["drain"]:
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        for k in SUMMED:
            entry["values"][k] += values[k]
        entry["ng"] += fingers

    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        model, length, gate, bulk = item[:4]
        entry = devices[item]
        drain, source = entry["drain"], entry["source"]
        v = entry["values"]
        extra = " ".join(f"{k}={value}" for k, value in entry["extra"].items())
        out.append(f"{entry['name']} {drain} {gate} {source} {bulk} {model} w={v['w']:.6g} l={length} "
                   f"ng={entry['ng']} ad={v['ad']:.6g} as={v['as']:.6g} pd={v['pd']:.6g} ps={v['ps']:.6g} {extra}".rstrip())
    return out, len(order), dropped


def main(source_path, out_path):
    try:
        with open(source_path) as f:
            lines = f.readlines()
    except OSError as error:
        fail(f"cannot read {source_path}: {error.strerror}")
    if not any(line.lower().startswith(".subckt") for line in lines):
        fail(f"{source_path} holds no subcircuit")
    out, merged, dropped = merge(lines)
    if merged == 0:
        fail(f"{source_path} holds no MOS device")
    with open(out_path, "w") as f:
        f.write("\n".join(out) + "\n")
    print(f"merge_fingers.py: {merged} devices, {dropped} dummies dropped")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
