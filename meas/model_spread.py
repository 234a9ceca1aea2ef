# ==========================================================================
# model_spread.py   figures of the model's threshold-spread record
# ==========================================================================
"""Figures of the threshold-spread record of the channel model (make
model-spread): the spread of the threshold's flip point in both modes.
scripts/model_spread.py runs the bench and writes the record."""

import numpy as np

from meas import MeasError, read_table
from meas.model import CODES
from meas.spread import ELECTRONS_PER_FC
RECORD_COLUMNS   = ("code0", "cycles0", "flip0_mv", "code1", "cycles1", "flip1_mv")


# ---- spread record ----
def read_spread_record(path, count):
    """The spread bench's lines, exactly COUNT, as a dict of arrays
    (RECORD_COLUMNS); a cycle count of -1 is a calibration that never ended."""
    a = read_table(path, len(RECORD_COLUMNS), min_rows=1)
    if len(a) != count:
        raise MeasError(f"{path}: {len(a)} draws, {count} expected")
    record = dict(zip(RECORD_COLUMNS, a.T))
    for name in ("code0", "code1", "cycles0", "cycles1"):
        if np.any(record[name] != np.round(record[name])):
            raise MeasError(f"{path}: {name} is not a whole number")
        record[name] = record[name].astype(int)
    for name in ("code0", "code1"):
        if np.any(record[name] < 0) or np.any(record[name] >= CODES):
            raise MeasError(f"{path}: {name} outside 0..{CODES - 1}")
    for name in ("cycles0", "cycles1"):
        if np.any((record[name] < 1) & (record[name] != -1)):
            raise MeasError(f"{path}: {name} neither positive nor -1")
    return record


def electrons(mv, gain_mv_fc):
    """A threshold in mV at the shaper output as input charge in e-."""
    if not gain_mv_fc > 0.0:
        raise MeasError(f"gain {gain_mv_fc:g} mV/fC is not positive")
    return np.asarray(mv, dtype=float) / gain_mv_fc * ELECTRONS_PER_FC


def threshold_figures(flip_mv, cycles, codes, gain_mv_fc, limit_mv, cal_limit):
    """Figures of one mode at one corner: mean, sigma (about the mean) and
    worst (largest magnitude, sign kept) of the flip point over the draws
    whose calibration ended, in mV and e-; draws beyond the limit, at code
    0 or 31, or without CAL_DONE."""
    flip_mv = np.asarray(flip_mv, dtype=float)
    cycles = np.asarray(cycles)
    codes = np.asarray(codes)
    if not flip_mv.shape == cycles.shape == codes.shape:
        raise MeasError("flip points, cycle counts and codes differ in length")
    done = (cycles > 0) & (cycles <= cal_limit)
    x = flip_mv[done]
    if x.size < 2 or not np.all(np.isfinite(x)):
        raise MeasError(f"{x.size} finite flip points after calibration, at least 2 needed")
    k = int(np.argmax(np.abs(x)))
    sigma = float(np.std(x, ddof=1))
    return {
        "draws":       int(flip_mv.size),
        "mean_mv":     float(np.mean(x)),
        "sigma_mv":    sigma,
        "worst_mv":    float(x[k]),
        "sigma_e":     float(electrons(sigma, gain_mv_fc)),
        "worst_e":     float(electrons(x[k], gain_mv_fc)),
        "beyond":      int(np.count_nonzero(np.abs(x) > limit_mv)),
        "range_end":   int(np.count_nonzero(done & ((codes == 0) | (codes == CODES - 1)))),
        "not_done":    int(np.count_nonzero(~done)),
    }
