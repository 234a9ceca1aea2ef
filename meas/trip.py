# ==========================================================================
# trip.py   trip point, trim range, step and offsets
# ==========================================================================
"""Trip points of the discriminator from bisection probes.

A trip file holds one probe a line: INP - VTH (V) and the decision (0 or 1).
The trip point is the midpoint between the highest probe that decided 0 and
the lowest that decided 1. A 1 below a 0 contradicts a trip point, and a file
without both decisions brackets none: both are errors.

    trim    trip_codeNN.dat at codes 0, 14 to 18 and 31
            step_mv          (t31 - t0) / 31, the mean step
            range_mv         min(t31 - t16, t16 - t0), the smaller end
            step_CC_mv       t(CC + 1) - t(CC) for CC = 14 to 17
            dnl_step         largest |step_CC - mean step| / mean step
    curve   trip_codeNN.dat at every code 0 to 31
            step_mv, range_mv as for trim
            dnl_step         largest |step - mean step| / mean step, all codes
            inl_step         largest distance from the end-point line, in steps
    offset  untrimmed_mv     |trip| of trip_untrimmed.dat (code 16)
            trimmed_mv       |trip| of trip_trimmed.dat (after calibration)

Usage: python3 -m meas.trip trim|curve|offset
"""

import os
import sys

import numpy as np

from meas import MeasError, data_dir, read_table, run


MID_CODES = [14, 15, 16, 17, 18]
END_CODES = [0, 31]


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


def mid_steps(trips, mean_step):
    """Steps between consecutive codes of `trips` (V, rising codes) and the
    largest deviation from `mean_step`, in steps."""
    if mean_step <= 0.0:
        raise MeasError(f"mean step {mean_step * 1e3:g} mV is not positive")
    steps = np.diff(np.asarray(trips, dtype=float))
    return steps, float(np.max(np.abs(steps - mean_step)) / mean_step)


def curve_figures(trips):
    """Mean step, range, worst DNL and INL (in steps) of trip points at codes 0..31."""
    trips = np.asarray(trips, dtype=float)
    if trips.size != 32:
        raise MeasError(f"{trips.size} trip points, expected 32")
    rng, step = trim_figures(trips[0], trips[16], trips[31])
    _, dnl = mid_steps(trips, step)
    line = trips[0] + step * np.arange(32)
    inl = float(np.max(np.abs(trips - line)) / step)
    return rng, step, dnl, inl


def main(argv):
    if len(argv) != 1 or argv[0] not in ("trim", "curve", "offset"):
        raise MeasError(f"mode must be 'trim', 'curve' or 'offset', got {argv}")
    d = data_dir()
    if argv[0] == "trim":
        trips = {c: trip_file(os.path.join(d, f"trip_code{c:02d}.dat")) for c in MID_CODES + END_CODES}
        rng, step = trim_figures(trips[0], trips[16], trips[31])
        steps, dnl = mid_steps([trips[c] for c in MID_CODES], step)
        figures = [("range_mv", rng * 1e3), ("step_mv", step * 1e3)]
        figures += [(f"step_{c}_mv", s * 1e3) for c, s in zip(MID_CODES, steps)]
        return figures + [("dnl_step", dnl)]
    if argv[0] == "curve":
        trips = [trip_file(os.path.join(d, f"trip_code{c:02d}.dat")) for c in range(32)]
        rng, step, dnl, inl = curve_figures(trips)
        return [("range_mv", rng * 1e3), ("step_mv", step * 1e3), ("dnl_step", dnl), ("inl_step", inl)]
    untrimmed = trip_file(os.path.join(d, "trip_untrimmed.dat"))
    trimmed = trip_file(os.path.join(d, "trip_trimmed.dat"))
    return [("untrimmed_mv", abs(untrimmed) * 1e3), ("trimmed_mv", abs(trimmed) * 1e3)]


if __name__ == "__main__":
    sys.exit(run("meas.trip", main))
