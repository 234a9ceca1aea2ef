# ==========================================================================
# __init__.py   shared readers and entry point of the measurements
# ==========================================================================
"""pace-tally measurement code.

Each module is a set of pure functions on sampled waveforms plus an entry
point, ``python3 -m meas.MODULE [mode]``, that reads the files a bench deck
wrote in $SIGNOFF_DIR (the deck's working folder; the current folder when
unset) and prints ``name = number`` lines. The file formats are in
doc/benches.md. A missing, empty or garbled file, or a waveform that cannot
give the figure, ends the run with a message on stderr, a non-zero exit
status and no figure printed.

    pulse   gain_mv_fc, peaking_ns, baseline_v        (pulse.dat)
    enc     enc_e                                     (noise_spec.dat, noise_tran.dat)
    trip    trim: range_mv, step_mv, dnl_step; curve; offset: untrimmed_mv, trimmed_mv
    frames  frames: errors; channel: cal_done_cycles, missed_hits, ...
    threshold  drift of the trip point with the threshold  (trip_vthNNN.dat)

Modules used by scripts rather than by a deck's post: model (fit and
figures of the channel model), records (model records), noise_parts (noise
contributions), datasheet (readers and the generated-table writer).
"""

import math
import os
import sys

import numpy as np

E_CHARGE = 1.602176634e-19  # C


class MeasError(Exception):
    """The input cannot give the figure: the run must fail."""


def data_dir():
    return os.environ.get("SIGNOFF_DIR") or "."


def read_table(path, ncols, min_rows=2):
    """Rows of exactly `ncols` finite numbers, whitespace separated.

    Blank lines are skipped; any other line that is not `ncols` numbers makes
    the file garbled.
    """
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise MeasError(f"{path}: cannot read ({e.strerror})")
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != ncols:
            raise MeasError(f"{path}:{n}: {len(fields)} columns, expected {ncols}")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise MeasError(f"{path}:{n}: not a number: {line.strip()!r}")
        if not all(math.isfinite(x) for x in row):
            raise MeasError(f"{path}:{n}: not finite: {line.strip()!r}")
        rows.append(row)
    if len(rows) < min_rows:
        raise MeasError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    return np.array(rows, dtype=float)


def read_wrdata(path, nvec, min_rows=2):
    """An ngspice `wrdata` file of `nvec` vectors (t, v pairs).

    Returns (t, [v1, v2, ...]). The time columns must agree and rise.
    """
    a = read_table(path, 2 * nvec, min_rows)
    t = a[:, 0]
    for k in range(1, nvec):
        if not np.allclose(a[:, 2 * k], t, rtol=1e-9, atol=0.0):
            raise MeasError(f"{path}: time column {k + 1} differs from the first")
    if np.any(np.diff(t) <= 0.0):
        raise MeasError(f"{path}: time does not rise")
    return t, [a[:, 2 * k + 1] for k in range(nvec)]


def trapezoid(y, x):
    """Trapezoid integral of y over x."""
    y = np.asarray(y, dtype=float)
    x = np.asarray(x, dtype=float)
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) * 0.5))


def crossings(t, v, level, rising=True):
    """Times where v crosses `level` upwards (or downwards), interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v > level
    if rising:
        k = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        k = np.nonzero(above[:-1] & ~above[1:])[0]
    dv = v[k + 1] - v[k]
    return t[k] + (level - v[k]) / dv * (t[k + 1] - t[k])


def value_at(t, v, when):
    """v at time `when`, linearly interpolated inside the record."""
    if when < t[0] or when > t[-1]:
        raise MeasError(f"time {when:g} s lies outside the record {t[0]:g}..{t[-1]:g} s")
    return float(np.interp(when, t, v))


def print_figures(figures):
    """Print `name = number` lines, all at once, after everything is measured."""
    lines = []
    for name, value in figures:
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {int(value)}")
        else:
            lines.append(f"{name} = {float(value):.9g}")
    sys.stdout.write("\n".join(lines) + "\n")


def run(module, main, argv=None):
    """Entry point wrapper: a MeasError ends the run with status 1 and no figure."""
    argv = sys.argv[1:] if argv is None else argv
    try:
        figures = main(argv)
    except MeasError as e:
        sys.stderr.write(f"{module}: error: {e}\n")
        return 1
    print_figures(figures)
    return 0
