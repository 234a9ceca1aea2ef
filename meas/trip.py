"""Discriminator trip point, trim range and step, offset before and after trim.

A trip file holds one probe a line: INP - VTH (V) and the decision (0 or 1).
The trip point is the midpoint between the highest probe that decided 0 and
the lowest that decided 1. A 1 below a 0 contradicts a trip point, and a file
without both decisions brackets none: both are errors.

    trim mode    t0, t16, t31 = trip at codes 0, 16, 31 (trip_codeNN.dat)
                 step_mv  = (t31 - t0) / 31
                 range_mv = min(t31 - t16, t16 - t0)   (the smaller end)
    offset mode  untrimmed_mv = |trip| of trip_untrimmed.dat (code 16)
                 trimmed_mv   = |trip| of trip_trimmed.dat   (after calibration)

Usage: python3 -m meas.trip trim|offset
"""

import os
import sys

import numpy as np

from meas import MeasError, data_dir, read_table, run


def trip_point(x, d):
    """Trip point of probes x (V) with decisions d (0 or 1)."""
    x = np.asarray(x, dtype=float)
    d = np.asarray(d, dtype=float)
    if not np.all((d == 0.0) | (d == 1.0)):
        raise MeasError("a decision is neither 0 nor 1")
    zeros = x[d == 0.0]
    ones = x[d == 1.0]
    if zeros.size == 0 or ones.size == 0:
        raise MeasError("the probes do not bracket the trip point (no 0 or no 1)")
    hi0 = zeros.max()
    lo1 = ones.min()
    if lo1 < hi0:
        raise MeasError(f"contradicting probes: 1 at {lo1:g} V below 0 at {hi0:g} V")
    return 0.5 * (hi0 + lo1)


def trip_file(path):
    a = read_table(path, 2)
    try:
        return trip_point(a[:, 0], a[:, 1])
    except MeasError as e:
        raise MeasError(f"{path}: {e}")


def trim_figures(t0, t16, t31):
    """(range, step) in V from the trip points at codes 0, 16 and 31."""
    return min(t31 - t16, t16 - t0), (t31 - t0) / 31.0


def main(argv):
    if len(argv) != 1 or argv[0] not in ("trim", "offset"):
        raise MeasError(f"mode must be 'trim' or 'offset', got {argv}")
    d = data_dir()
    if argv[0] == "trim":
        t0, t16, t31 = (trip_file(os.path.join(d, f"trip_code{c:02d}.dat")) for c in (0, 16, 31))
        rng, step = trim_figures(t0, t16, t31)
        return [("range_mv", rng * 1e3), ("step_mv", step * 1e3)]
    untrimmed = trip_file(os.path.join(d, "trip_untrimmed.dat"))
    trimmed = trip_file(os.path.join(d, "trip_trimmed.dat"))
    return [("untrimmed_mv", abs(untrimmed) * 1e3), ("trimmed_mv", abs(trimmed) * 1e3)]


if __name__ == "__main__":
    sys.exit(run("meas.trip", main))
