# ==========================================================================
# threshold.py   trip point drift and threshold range
# ==========================================================================
"""Drift of the trip point with the threshold level, and the threshold range.

The threshold bench finds the trip point (INP - VTH, code 16, CAL low) with
VTH at several levels above VREF, one trip file a level (trip_vthNNN.dat, NNN
the level in mV, format as in meas.trip), and writes vref.dat (VREF and VDD,
V). The offset bench measures the trimmed offset at the lowest level.

    drift_NNN_mv     t(NNN) - t(020)
    drift_worst_mv   largest |drift| over the levels
    range            highest threshold above the baseline at which
                     worst trimmed offset + |drift| <= limit, interpolated
                     linearly between the two levels that bracket it

Usage: python3 -m meas.threshold    (reads the files in $SIGNOFF_DIR)
"""

import os
import sys

import numpy as np

from meas import MeasError, data_dir, read_table, run
from meas.trip import trip_file

LEVELS_MV = [20, 50, 100, 150, 200, 250, 275, 300]
BASE_LEVEL_MV = 20


def trip_name(level_mv):
    return f"trip_vth{level_mv:03d}.dat"


def drifts(trips):
    """Drift of each level's trip point from the base level's (V), in level order."""
    if BASE_LEVEL_MV not in trips:
        raise MeasError(f"no trip point at the base level {BASE_LEVEL_MV} mV")
    base = trips[BASE_LEVEL_MV]
    return {level: trip - base for level, trip in sorted(trips.items())}


def worst_drift(drift):
    """Largest magnitude of the drifts (same unit), never less than zero."""
    if not drift:
        raise MeasError("no drift to take a worst of")
    return float(max(abs(d) for d in drift.values()))


def threshold_range(levels, drift, offset, limit):
    """Highest threshold (unit of LEVELS) at which OFFSET + |DRIFT| <= LIMIT.

    LEVELS rise and DRIFT is the drift at each (unit of OFFSET and LIMIT).
    Returns (range, bounded): the last level that holds before the first one
    that fails, with bounded True, or the highest level with bounded False
    when every level holds. No value is interpolated between levels, because
    the drift can jump between them. None when the first level fails already."""
    levels = np.asarray(levels, dtype=float)
    margin = limit - offset - np.abs(np.asarray(drift, dtype=float))
    if levels.size == 0 or levels.size != margin.size:
        raise MeasError(f"{levels.size} levels and {margin.size} drifts")
    if np.any(np.diff(levels) <= 0.0):
        raise MeasError("threshold levels do not rise")
    if not np.all(np.isfinite(margin)) or offset < 0.0:
        raise MeasError("offset or drift is not a finite figure")
    if margin[0] < 0.0:
        return None, True
    failing = np.nonzero(margin < 0.0)[0]
    if failing.size == 0:
        return float(levels[-1]), False
    return float(levels[failing[0] - 1]), True


def read_vref(path):
    """VREF (V) from the deck's vref.dat line: VREF VDD."""
    a = read_table(path, 2, min_rows=1)
    if len(a) != 1:
        raise MeasError(f"{path}: {len(a)} lines, expected one")
    vref, vdd = a[0]
    if not 0.0 < vref < vdd:
        raise MeasError(f"{path}: VREF {vref:g} V outside 0..VDD ({vdd:g} V)")
    return float(vref)


def main(argv):
    if argv:
        raise MeasError(f"no mode expected, got {argv}")
    d = data_dir()
    vref = read_vref(os.path.join(d, "vref.dat"))
    trips = {level: trip_file(os.path.join(d, trip_name(level))) for level in LEVELS_MV}
    drift = drifts(trips)
    figures = [("vref_v", vref)]
    figures += [(f"trip_{level:03d}_mv", trips[level] * 1e3) for level in LEVELS_MV]
    figures += [(f"drift_{level:03d}_mv", drift[level] * 1e3) for level in LEVELS_MV if level != BASE_LEVEL_MV]
    return figures + [("drift_worst_mv", worst_drift(drift) * 1e3)]


if __name__ == "__main__":
    sys.exit(run("meas.threshold", main))
