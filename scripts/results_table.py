#!/usr/bin/env python3
# ==========================================================================
# results_table.py   results tables from the last sign-off run
# ==========================================================================
"""Write the table of every row of the sign-off configurations, from the
values that the last `signoff run` left in build/signoff/NAME/spec/values.csv,
into a markdown file between two marker lines:

    <!-- results_table.py STYLE: begin -->
    <!-- results_table.py STYLE: end -->

STYLE corners    one column a corner, the worst value there (README)
STYLE range      min, typical and max over the corners (datasheet)

A row with no value is written as "not run". A mismatch row holds the worst
sample of each corner. Usage:

    results_table.py STYLE FILE [BUILD]        BUILD defaults to build/signoff
"""

import csv
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import MeasError                    # noqa: E402
from meas.datasheet import replace_block      # noqa: E402
CONFIGS = ["pace_tally", "pt_disc", "crossings"]
CORNERS = ["tt", "slow", "fast"]
CROSSING_COLUMN = {"ss_bcs": "slow", "ff_wcs": "fast"}

# sources other than a transistor netlist, by bench
BENCH_SOURCE = {
    "model": "model",
    "logic": "RTL (Icarus)",
    "flow": "routed controller",
    "rules": "drawn layout",
}


class TableError(MeasError):
    pass


# ---- configuration and values ----

def load_config(config_path):
    """The [[spec]] rows of a configuration and its included limits files,
    and the names of its benches that run at no corner."""
    try:
        with open(config_path, "rb") as f:
            cfg = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise TableError(f"{config_path}: {e}")
    rows, no_corners = [], set()
    inc = cfg.get("include")
    for path in ([inc] if isinstance(inc, str) else inc or []):
        more_rows, more_benches = load_config(os.path.join(ROOT, path))
        rows += more_rows
        no_corners |= more_benches
    no_corners |= {b["name"] for b in cfg.get("bench", []) if "no_corners" in b}
    return rows + cfg.get("spec", []), no_corners


LAYOUT_FIGURES = ("area_um2", "width_um", "height_um", "wiring_fF")


def read_values(path):
    """{row: {corner: [values]}} and {row: netlist} from a values.csv."""
    values, netlists = {}, {}
    try:
        with open(path, newline="") as f:
            reader = csv.DictReader(f)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise TableError(f"{path}: not a values.csv (row, where, value, netlist)")
            for n, r in enumerate(reader, 2):
                try:
                    value = float(r["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}:{n}: value {r['value']!r} is not a number")
                corner = re.split(r"[ ,]", r["where"])[0]
                values.setdefault(r["row"], {}).setdefault(corner, []).append(value)
                netlists[r["row"]] = r["netlist"]
    except OSError as e:
        raise TableError(f"{path}: cannot read ({e.strerror})")
    return values, netlists


def worst(values, row):
    """The worst of unequal values: the one nearest its limit's failing side."""
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    lo, hi = row["min"], row["max"]
    return min(values, key=lambda v: min(v - lo, hi - v))


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f">= {row['min']:g}"
    else:
        text = f"<= {row['max']:g}"
    return (text + (" " + unit if unit else "")) + (" (stretch)" if row.get("stretch") else "")


def source(config, row, netlist, build):
    bench = row["figure"].split(".")[0]
    if bench in BENCH_SOURCE:
        return BENCH_SOURCE[bench]
    if netlist == "layout":
        return "extracted"
    cells = os.path.join(build, config, "spec", bench)
    for corner in sorted(os.listdir(cells)) if os.path.isdir(cells) else []:
        path = os.path.join(cells, corner, "cells.spice")
        if os.path.isfile(path):
            with open(path) as f:
                if re.search(r"^\.subckt pt_disc\s", f.read(), re.M | re.I):
                    return "schematic, pt_disc extracted"
            break
    return netlist


def fmt(v):
    return "not run" if v is None else f"{v:.4g}"


# ---- tables ----

def collect(build):
    """(config, row, {column: worst}, source) for every row."""
    out = []
    for config in CONFIGS:
        path = os.path.join(ROOT, "signoff", f"{config}.toml")
        if not os.path.isfile(path):
            continue
        values, netlists = read_values(os.path.join(build, config, "spec", "values.csv"))
        rows, no_corners = load_config(path)
        for row in rows:
            if row["figure"].split(".")[0] in no_corners:
                row = dict(row, corners=["tt"])
            per = values.get(row["name"], {})
            if row["figure"].split(".")[-1] in LAYOUT_FIGURES:
                # measured on the drawn cell, at no corner: given as typical
                row = dict(row, corners=["tt"])
                per = {"tt": [v for vs in per.values() for v in vs]} if per else {}
            cols = {}
            for corner, vs in per.items():
                cols[CROSSING_COLUMN.get(corner, corner)] = worst(vs, row)
            out.append((config, row, cols, source(config, row, netlists.get(row["name"]), build)))
    return out


def table_corners(entries):
    lines = ["| row | figure | limit | tt | slow | fast | source | run |",
             "|---|---|---|---|---|---|---|---|"]
    for config, row, cols, src in entries:
        cells = []
        for c in CORNERS:
            if c in cols:
                cells.append(fmt(cols[c]))
            elif config == "crossings" or c not in row.get("corners", CORNERS):
                cells.append("-")
            else:
                cells.append("not run")
        lines.append(f"| {row['name']} | {row.get('about', '')} | {limit_text(row)} | "
                     + " | ".join(cells) + f" | {src or 'not run'} | {config}: {row['figure'].split('.')[0]} |")
    return lines


def table_range(entries):
    lines = ["| parameter | min | typ | max | limit | source | bench |",
             "|---|---|---|---|---|---|---|"]
    for config, row, cols, src in entries:
        if config == "crossings" or row.get("stretch"):
            continue
        allowed = row.get("corners", CORNERS)
        vs = [cols[c] for c in CORNERS if c in cols]
        lo, hi = (fmt(min(vs)), fmt(max(vs))) if vs else ("not run", "not run")
        typ = fmt(cols.get("tt")) if "tt" in allowed else "-"
        if allowed == ["tt"]:
            lo = hi = "-"
        lines.append(f"| {row.get('about', row['name'])} | {lo} | {typ} | {hi} | "
                     f"{limit_text(row)} | {src or 'not run'} | {row['figure'].split('.')[0]} |")
    return lines


def main(argv):
    if len(argv) not in (2, 3) or argv[0] not in ("corners", "range"):
        raise TableError("usage: results_table.py corners|range FILE [BUILD]")
    style, path = argv[0], argv[1]
    build = argv[2] if len(argv) == 3 else os.path.join(ROOT, "build", "signoff")
    entries = collect(build)
    note = [f"<!-- generated by scripts/results_table.py {style} from "
            f"{os.path.relpath(build, ROOT)}/*/spec/values.csv (make results) -->", ""]
    table = table_corners(entries) if style == "corners" else table_range(entries)
    replace_block(path, f"results_table.py {style}", note + table)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasError as e:
        print(f"results_table.py: {e}", file=sys.stderr)
        sys.exit(1)
