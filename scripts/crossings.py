#!/usr/bin/env python3
# ==========================================================================
# crossings.py   table of the crossing runs for doc/crossings.md
# ==========================================================================
"""Usage: python3 scripts/crossings.py CONFIG VALUES_CSV OUT_MD"""

import csv
import sys
import tomllib


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f">= {spec['min']:g}"
    return f"<= {spec['max']:g}"


def missed(spec, value):
    return ("min" in spec and value < spec["min"]) or ("max" in spec and value > spec["max"])


def main(config_path, values_path, out_path):
    with open(config_path, "rb") as f:
        config = tomllib.load(f)
    corners = [c["name"] for c in config["corner"]]
    specs = config["spec"]

    values = {}
    with open(values_path, newline="") as f:
        for row in csv.DictReader(f):
            values[(row["row"], row["where"])] = float(row["value"])

    lines = [
        "# Crossings",
        "",
        "Each block's shortest bench was run once at the crossings of the",
        "specified ranges by `make crossings` (configuration",
        "`scripts/crossings.toml`, schematic netlists unless pt_disc's layout is",
        "listed there). The table gives each figure at each crossing, and a miss",
        "is marked with an asterisk. A dash means the run gave no figure.",
        "",
        "| crossing | process | supply, V | temperature, C | passives |",
        "|---|---|---|---|---|",
    ]
    for c in config["corner"]:
        lines.append(f"| {c['name']} | {c['process']} | {c['vdd']:g} | {c['temp']:g} | {c.get('res', 'typ')} |")
    lines += ["", "The figures are listed below against the limit of each row.", ""]
    lines.append("| row | unit | limit | " + " | ".join(corners) + " |")
    lines.append("|---|---|---|" + "---|" * len(corners))
    misses = 0
    for spec in specs:
        cells = []
        for corner in corners:
            value = values.get((spec["name"], corner))
            if value is None:
                cells.append("-")
                misses += 1
            elif missed(spec, value):
                cells.append(f"{value:.4g} *")
                misses += 1
            else:
                cells.append(f"{value:.4g}")
        lines.append(f"| {spec['about']} | {spec.get('unit', '')} | {limit_text(spec)} | " + " | ".join(cells) + " |")
    lines += ["", f"Misses and missing figures: {misses}.", ""]
    with open(out_path, "w") as f:
        f.write("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
