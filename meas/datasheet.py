# ==========================================================================
# datasheet.py   readers and block writer of the datasheet scripts
# ==========================================================================
"""Readers of the sign-off run's figures and the writer of the generated
blocks in doc/datasheet.md, shared by the datasheet scripts."""

import csv
import math
import re

from meas import MeasError

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(path):
    """The `name = number` lines of a log; a name given twice, or a value
    that is not a finite number, fails."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise MeasError(f"{path}: cannot read ({e.strerror})")
    figures = {}
    for n, line in enumerate(text.splitlines(), 1):
        m = FIGURE_LINE.match(line)
        if not m:
            continue
        name, value = m.groups()
        try:
            number = float(value)
        except ValueError:
            raise MeasError(f"{path}:{n}: {name} is not a number: {value!r}")
        if not math.isfinite(number):
            raise MeasError(f"{path}:{n}: {name} is not finite: {value!r}")
        if name in figures:
            raise MeasError(f"{path}:{n}: {name} given twice")
        figures[name] = number
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise MeasError(f"{path}: no {name} figure")
    return figures[name]


def corner_values(values_csv, row, corner, samples_only=False):
    """Values of ROW at CORNER in a spec/values.csv, its mismatch samples
    ('CORNER sample N') included, or those alone with SAMPLES_ONLY; none
    found fails."""
    try:
        with open(values_csv, newline="") as f:
            rows = list(csv.reader(f))
    except OSError as e:
        raise MeasError(f"{values_csv}: cannot read ({e.strerror})")
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise MeasError(f"{values_csv}: no 'row,where,value' header")
    where = re.compile(rf"{re.escape(corner)}( sample \d+)" + ("" if samples_only else "?"))
    values = []
    for n, fields in enumerate(rows[1:], 2):
        if len(fields) < 3 or fields[0] != row or not where.fullmatch(fields[1]):
            continue
        try:
            v = float(fields[2])
        except ValueError:
            raise MeasError(f"{values_csv}:{n}: not a number: {fields[2]!r}")
        if not math.isfinite(v):
            raise MeasError(f"{values_csv}:{n}: not finite: {fields[2]!r}")
        values.append(v)
    if not values:
        raise MeasError(f"{values_csv}: no {row} value at {corner}")
    return values


def replace_block(path, script, lines):
    """Put LINES between the marker lines of SCRIPT in the file at PATH."""
    begin = f"<!-- {script}: begin -->"
    end = f"<!-- {script}: end -->"
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise MeasError(f"{path}: cannot read ({e.strerror})")
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise MeasError(f"{path}: needs one '{begin}' line before one '{end}' line")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    with open(path, "w") as f:
        f.write(head + begin + "\n" + "\n".join(lines) + "\n" + end + tail)
